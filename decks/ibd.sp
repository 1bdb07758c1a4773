* postcorner drain junction forward current
* ----------------------------------------------------------------------------
* ibd.sp  Bulk current with the drain junction forward biased
* ----------------------------------------------------------------------------

.option scale=1.0u
* gmin far below the 1 pA that the device gate judges
.option gmin=1e-15
$options

* models
$models

* bench
$circuit

.control
set wr_singlescale
set wr_vecnames
$control
.endc
.end
