lp_pa_point: one 60 GHz drive point of pa_output from 50 ohm into 50 ohm
* -----------------------------------------------------------------------------
* lp_pa_point.sp  one drive point of pa_output, transient at 60 GHz
* -----------------------------------------------------------------------------
* lp.py writes header.inc, cell.inc (netlists, saved vectors) and drive.inc (amplitude,
* thermal starts) into the run folder. 50 periods at 64 points per period, linearized.
.include header.inc
.include cell.inc
.include drive.inc
.include lp_pa_output.inc

.control
set num_threads=1
set filetype=binary
tran 0.26041667p 833.33333p 0 0.26041667p
linearize
write lp.raw
.endc
.end
