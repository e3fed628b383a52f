rppd_unit: one rppd unit of C_b's damping resistor through the kit's model, -40, 27 and 125 degC
* -----------------------------------------------------------------------------
* rppd_unit.sp  one kit rppd unit, resistance against temperature
* -----------------------------------------------------------------------------
* The resistor corner comes from corner.inc in the run folder (the Makefile writes one per corner,
* a .lib of the kit's cornerRES.lib). The unit is the design's [cb.damp] unit, 20 x 0.5 um, with
* the kit subcircuit's defaults (sw_et = 0, no self-heating). Two DC currents: 10 uA (the hand
* formula's low bias) and 2 mA (the unit's share of t_rppd's 20 mA bench current).
.include corner.inc

.param w_um = 20 l_um = 0.5
.csparam w_um = {w_um}
.csparam l_um = {l_um}
ILOW 0 low dc 10u
IBENCH 0 bench dc 2m
XLOW low 0 0 rppd w={w_um*1e-6} l={l_um*1e-6} m=1 b=0
XBENCH bench 0 0 rppd w={w_um*1e-6} l={l_um*1e-6} m=1 b=0

.control
set num_threads=1
set numdgt=10
echo "unit w_um = $&w_um l_um = $&l_um"
* the temperature by option, one op each: ngspice recomputes the models' temperature terms per analysis
foreach t -40 27 125
  option temp=$t
  op
  let r_low = v(low)/10e-6
  let r_bench = v(bench)/2e-3
  echo "temp_c = $t"
  print r_low r_bench
end
.endc
.end
