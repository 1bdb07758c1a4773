* postcorner fanout-of-four crossover
* ----------------------------------------------------------------------------
* fo4.sp  Inverter into four copies of itself at several supplies
* ----------------------------------------------------------------------------

.option scale=1.0u
.option $options

* models
$models

* cell
$netlist

* bench
vgnd vgnd 0 0
$circuit

.control
set wr_singlescale
set wr_vecnames
$control
.endc
.end
