npn13G2 Nx=1: fT against collector current, VCE 1.5 V, typ, 27 degC
* Base current searched by bisection (40 steps, by count) for each collector current; fT where
* |h21| = |i_c / i_b| falls to 1. Run: make -C studies/npn13g2_ft (prints ft.out).
.lib cornerHBT.lib hbt_typ
VC c 0 1.5
IB 0 b dc 1u ac 1
XQ c b 0 0 npn13G2 Nx=1
.control
set num_threads=1
foreach icv 0.2m 0.3m 0.4m 0.5m 0.6m 0.8m 1.0m 1.3m 1.6m 2.0m
  let lo = 1e-8
  let hi = 1e-4
  let k = 0
  while k < 40
    let mid = sqrt(lo*hi)
    alter IB dc = $&mid
    op
    if -i(VC) > $icv
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  ac dec 20 1e9 1e12
  let h21 = abs(-i(VC))
  meas ac ft when h21=1
  echo "ic_a = $icv ib_a = $&mid"
end
.endc
.end
