tuner_ac: impedance the collectors see through the ideal tuner, f0 to 3f0
* -----------------------------------------------------------------------------
* tuner_ac.sp  ac check of the ideal collector tuner
* -----------------------------------------------------------------------------
* 1 A into the collector node c with the device set removed: v(c) is the impedance in ohm.
* lp.py tunercheck writes tuner.inc beside this deck.
.param vdd=2.0
.include tuner.inc
IAC 0 c dc 0 ac 1

.control
set num_threads=1
ac lin 3 60e9 180e9
let zr = real(v(c))
let zi = imag(v(c))
echo "f_ghz = 60 120 180"
print zr zi
.endc
.end
