* -----------------------------------------------------------------------------
* lp_pa_output.inc  pa_output between a 50 ohm source and load
* -----------------------------------------------------------------------------
* supplies: VCC and VCCO from vdd, each through its own 0 V source
VDD vdd 0 {vdd}
VSCC vdd vcc 0
VSCCO vdd vcco 0
IREF iref 0 {iref_a}

* input: 50 ohm source at f0, VSI carries the current into RFIN
VRF src 0 dc 0 sin(0 {amp} 60e9)
RSRC src rfin_s 50
VSI rfin_s rfin 0

* output: 50 ohm load at RFOUT
RLOAD rfout 0 50

X1 rfin rfout vcc vcco iref vb 0 pa_output
