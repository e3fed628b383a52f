"""Case 2b: IQ change in % from mirror.out (figures printed by mirror.sp)."""
import os
import re

HERE = os.path.dirname(os.path.abspath(__file__))
v = {k: float(x) for k, x in re.findall(r"^(iq\w*) = (\S+)", open(f"{HERE}/mirror.out").read(), re.M)}
print(f"VCCO 2.0 V: IQ {v['iq0']:.2f} mA with 0 ohm")
for k, what in (("iq_c01", "0.1 ohm common"), ("iq_c025", "0.25 ohm common"),
                ("iq_c05", "0.5 ohm common"), ("iq_u12", "12 ohm per emitter (24 x 0.5 ohm)")):
    print(f"  {what:34s}: IQ {v[k]:.2f} mA, {100 * (v[k] / v['iq0'] - 1):+.1f} %")
print(f"VCE 0.85 V (output as cool as the reference): IQ {v['iq0_vce085']:.2f} mA with 0 ohm; "
      f"0.5 ohm common: {v['iq_c05_vce085']:.2f} mA, {100 * (v['iq_c05_vce085'] / v['iq0_vce085'] - 1):+.1f} %")
