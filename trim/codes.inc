* Trim codes, one a corner, keyed by the corner's iref_scale (a deck sees its corner only through the
* parameters it is given). Written by `make trim` (benches/trim.py, benches/trim_collect.py); not edited.
* corner  iref_scale  code  edge_err_pct  pass_dev_db  in the -0.2..+0.2 % window
* tt_3v3_27  1  11  -0.005  0.322  yes
* ss_3v0_m40  0.9  3  0.008  1.358  yes
* ff_3v6_85  1.1  17  -0.080  0.325  yes
if abs(corner_key - 1) < 1e-6
  let code = 11
end
if abs(corner_key - 0.9) < 1e-6
  let code = 3
end
if abs(corner_key - 1.1) < 1e-6
  let code = 17
end
