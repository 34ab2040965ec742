.control
* --- tuvk: set by the kit for this deck ---
set tuvk_corner = "@CORNER@"
set tuvk_view = "@VIEW@"
let tuvk_vdd = @VDD@
let tuvk_temp = @TEMP@
let tuvk_seed = @SEED@
let tuvk_runs = @RUNS@
setseed @SEED@
echo "tuvk_seed @SEED@" > measures.txt
* --- bench @BENCH@ ---
@BODY@
* --- tuvk: declared measures ---
@ECHOES@
echo "tuvk_done 1" >> measures.txt
quit
.endc
