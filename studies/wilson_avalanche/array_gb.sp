array_gb: DC conductance of t_npn_array_split's base node at the 10 mA point, VB forced
* -----------------------------------------------------------------------------
* array_gb.sp  array base-node conductance near the 10 mA point
* -----------------------------------------------------------------------------
* The array alone (t_npn_array_split.spice: the run folder's link to the netlist that `make` writes
* in build/netlist), as the bias core holds it: the output collectors at VCCO, the reference
* collectors 0.4 V under VCCO, both emitter groups grounded, the common base forced by VB. The
* HBT corner comes from corner.inc in the run folder (a .lib of the kit's cornerHBT.lib); the
* units self-heat as the kit's card has it. For each VCCO and temperature VB is swept in 1 mV
* steps across a window that holds the point where the output collectors carry 10 mA (windows
* below: some 2 to 100 mA at every HBT corner; a sweep far past it runs the units to amperes).
* The base current's slope there is read twice: from the sweep by ngspice's deriv and by a
* central difference over +-2 mV in a second sweep in 0.5 mV steps.
.include corner.inc
.include t_npn_array_split.spice

VCO cout 0 2.0
VCR cref 0 1.6
VB b 0 0.8
VER eref 0 0
VEO eout 0 0
X1 cref cout b eref eout 0 t_npn_array_split

.control
set num_threads=1
foreach vcco 1.8 2.0 2.2
  alter VCO dc = $vcco
  let vcref = $vcco - 0.4
  alter VCR dc = $&vcref
  foreach t -40 27 125
    option temp=$t
    if $t < 0
      dc VB 0.78 0.97 1m
    else
      if $t < 100
        dc VB 0.70 0.92 1m
      else
        dc VB 0.60 0.84 1m
      end
    end
    let ic = -i(vco)
    let ib = -i(vb)
    let gd = deriv(ib)
    meas dc vb10 find v(b) when ic=10m
    meas dc gd10 find gd when ic=10m
    let g_deriv_ms = gd10*1e3
    set vb_v = "$&vb10"
    set g_deriv_ms = "$&g_deriv_ms"
    let lo = vb10 - 2m
    let hi = vb10 + 2m
    dc VB $&lo $&hi 0.5m
    let n = length(v(b)) - 1
    let ib = -i(vb)
    let gc10 = (ib[n] - ib[0])/(v(b)[n] - v(b)[0])
    let ib10 = (ib[n] + ib[0])/2
    let ic10 = -(i(vco)[n] + i(vco)[0])/2
    let g_cdiff_ms = gc10*1e3
    let ib_ua = ib10*1e6
    let ic_ma = ic10*1e3
    echo "point vcco_v = $vcco temp_c = $t vb_v = $vb_v ic_ma = $&ic_ma ib_ua = $&ib_ua g_deriv_ms = $g_deriv_ms g_cdiff_ms = $&g_cdiff_ms"
  end
end
.endc
.end
