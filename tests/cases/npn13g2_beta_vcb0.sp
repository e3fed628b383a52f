npn13G2 Nx=1 at VCB = 0 (diode-connected), typ, 27 degC: beta at the bench's unit current
.lib cornerHBT.lib hbt_typ
IIN 0 c dc 0.41643m
VSB c b 0
XQ c b 0 0 npn13G2 Nx=1
.control
set num_threads=1
op
let ib = i(vsb)
let ic = 0.41643m - ib
let beta = ic/ib
echo "ic = $&ic ib = $&ib beta = $&beta vbe = $&v(b)"
.endc
.end
