* Avens clock limit: avens_s8__dlxtp_1, tt, VDD=0.5
.option temp=25 tnom=25
.option gmin=1e-15
VDD vpwr 0 0.5
VSS vgnd 0 0
CLQ q 0 5e-15
XDUT q d clk vgnd vpwr vpwr vgnd avens_s8__dlxtp_1
.param pw=2e-06
VCLK clk 0 PWL(0 0.5 2e-06 0.5 2.02e-06 0 {3*2e-06} 0 {3*2e-06+2e-08} 0.5 {3*2e-06+pw} 0.5 {3*2e-06+pw+2e-08} 0 {6*2e-06} 0 {6*2e-06+2e-08} 0.5 {6*2e-06+pw} 0.5 {6*2e-06+pw+2e-08} 0)
VDAT d 0 PWL(0 0 4e-06 0 4.02e-06 0.5 1e-05 0.5 1.002e-05 0)
.control
set noaskquit
set mid = 2e-06
let tstop = 7 * 2e-06 + 2 * $mid
let tstep = 1e-08
tran $&tstep $&tstop
let t0 = 3 * 2e-06 + $mid + 2e-06
let t1 = 6 * 2e-06 + $mid + 2e-06
meas tran v0 FIND v(q) AT=$&t0
meas tran v1 FIND v(q) AT=$&t1
let ok = (v0 gt 0.475) and (v1 lt 0.025)
echo AVENS_HI_OK $&ok
if ok = 0
  quit
end
set lo = 1e-08
set hi = 2e-06
repeat 8
  let m = sqrt($lo * $hi)
  set mid = "$&m"
  alterparam pw = $mid
  reset
  let tstop = 7 * 2e-06 + 2 * $mid
  let tstep = 1e-08
  tran $&tstep $&tstop
  let t0 = 3 * 2e-06 + $mid + 2e-06
  let t1 = 6 * 2e-06 + $mid + 2e-06
  meas tran v0 FIND v(q) AT=$&t0
  meas tran v1 FIND v(q) AT=$&t1
  let ok = (v0 gt 0.475) and (v1 lt 0.025)
  if ok
    set hi = $mid
  else
    set lo = $mid
  end
end
echo AVENS_LIMIT $hi $lo
.endc
.end
