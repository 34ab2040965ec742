# datasheet fixture: a design folder whose build results are tests/cases/datasheet/run (copied by the test)
top      amp
pins     {in out vdd vss}
netlist  {amp.spice}
views    {extracted pex/amp.spice}
yield_rows    {gain}
yield_typical tt
# a plot whose data no bench wrote: the datasheet marks it and is not signed off
datasheet_plots {
    noise noise {noise onoise.txt}
}
