# fT of the npn13G2 unit against collector current

One npn13G2 (Nx = 1, le 0.9 um) at VCE 1.5 V, typ models, 27 degC: fT where |h21| falls to 1.
It sets the emitter density of the npn_array mirror (npn_array datasheet): fT falls from
303 GHz at 0.5 mA to 274 GHz at 0.4 mA per emitter, little at 60 GHz. `make -C studies/npn13g2_ft`
re-runs it and writes ft.out. Not part of CI: a study of one device with ideal sources.
