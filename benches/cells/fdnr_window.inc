* WINDOW ENDS
* A DC current through the bleeder moves each port to vcm -+ window, as a Z1
* offset does; Req and D there are compared with their values at vcm.
let ishift = window/rbleed
set ishift = $&ishift
set d2mid = $&d2
set req2mid = $&req2
set d4mid = $&d4
set req4mid = $&req4
set req2moved = 0
set d2moved = 0
set req4moved = 0
set d4moved = 0
foreach side -1 1
  alter iac2 dc = $side*$ishift
  alter iac4 dc = $side*$ishift
  op
  let level2_mv = (v(a2)-v(vcm))*1000
  let level4_mv = (v(a4)-v(vcm))*1000
  print level2_mv level4_mv
  ac dec 40 100 10meg
  let re2 = real(1/(1/v(a2)-1/rbleed))
  let re4 = real(1/(1/v(a4)-1/rbleed))
  meas ac re2lo find re2 at=3k
  meas ac re2hi find re2 at=233k
  meas ac re4lo find re4 at=3k
  meas ac re4hi find re4 at=155k
  let wlo = 2*pi*3k
  let w2hi = 2*pi*233k
  let w4hi = 2*pi*155k
  let d2end = (1/wlo^2-1/w2hi^2)/(re2hi-re2lo)
  let d4end = (1/wlo^2-1/w4hi^2)/(re4hi-re4lo)
  let req2end = re2hi+1/(w2hi^2*d2end)
  let req4end = re4hi+1/(w4hi^2*d4end)
  let moved = 100*abs(req2end/($req2mid)-1)
  if moved > $req2moved
    set req2moved = $&moved
  end
  let moved = 100*abs(d2end/($d2mid)-1)
  if moved > $d2moved
    set d2moved = $&moved
  end
  let moved = 100*abs(req4end/($req4mid)-1)
  if moved > $req4moved
    set req4moved = $&moved
  end
  let moved = 100*abs(d4end/($d4mid)-1)
  if moved > $d4moved
    set d4moved = $&moved
  end
end
alter iac2 dc = 0
alter iac4 dc = 0
echo "fdnr2_window_req_pct = $req2moved"
echo "fdnr2_window_d_pct = $d2moved"
echo "fdnr4_window_req_pct = $req4moved"
echo "fdnr4_window_d_pct = $d4moved"
