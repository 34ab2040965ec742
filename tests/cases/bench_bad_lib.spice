a bench that includes models itself (the kit writes those per corner)
* @measures x
.lib /somewhere/cornerMOShv.lib mos_tt
.control
let x = 1
.endc
.end
