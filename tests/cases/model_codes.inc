* corner  iref_scale  code  edge_err_pct  in the 0.6..1.0 % window
if abs(corner_key - 1) < 1e-6
  let code = 10
end
if abs(corner_key - 0.9) < 1e-6
  let code = 3
end
if abs(corner_key - 1.1) < 1e-6
  let code = 15
end
