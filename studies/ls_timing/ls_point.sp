ls_point: one 60 GHz large-signal point of t_wilson_bias's device set, timed (design review DR-18)
* The output groups are driven at the emitter (E_OUT) through ideal passives, as pa_output will
* drive them: a 50 ohm source through C_in onto E_OUT, TL_E as an ideal 60 pH to ground, the
* collectors (VCCO) fed through an ideal choke and loaded by 30 ohm through a DC block. 50 periods
* (0.83 ns) at 64 points per period, one thread. Typical corner, 27 degC, 2.0 V; the schematic
* netlist of t_wilson_bias (build/netlist/t_wilson_bias.spice). Not run in CI: `make -C studies/ls_timing`.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../../build/netlist/t_wilson_bias.spice
.temp 27
.param vdd = 2.0 f0 = 60e9 vin = 0.4
VCC vcc 0 {vdd}
VFEED feed 0 {vdd}
LCHOKE feed vcco 10n
CBLK vcco out 10p
RLOAD out 0 30
IREF iref 0 {5e-3/11}
VJOIN cq cs 0
LTLE eout 0 60p
CIN rfin eout 2p
RSRC src rfin 50
VRF src 0 dc 0 sin(0 {vin} {f0})
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias
.control
set num_threads=1
tran 0.26p 0.833n
let t_end = time[length(time)-1]
echo "t_end_ns = $&t_end"
rusage time
.endc
.end
