lp_point: one 60 GHz drive point of pa_output's device set into an ideal tuner
* -----------------------------------------------------------------------------
* lp_point.sp  one load-pull drive point, transient at 60 GHz
* -----------------------------------------------------------------------------
* lp.py writes header.inc (corner, temperature, vdd), cell.inc (netlists, saved vectors),
* tuner.inc (the ideal collector tuner) and drive.inc (amplitude, thermal starts) into the
* run folder. 50 periods at 64 points per period, linearized for the FFT.
.include header.inc
.include cell.inc
.include tuner.inc
.include drive.inc
.include lp_stage.inc

.control
set num_threads=1
set filetype=binary
tran 0.26041667p 833.33333p 0 0.26041667p
linearize
write lp.raw
.endc
.end
