.param pav_dbm = -40 frf = {3 * flo + 10e6} code = 0
.csparam flo = {flo}
.csparam lstep = {lstep}
.include benches/chain.inc

.control
save v(xdut.xcore.ga0) v(xdut.xcore.gb0) v(xdut.xdl0.node) v(xdut.ck0) v(vdd)
let tstop = 10 / flo
let step = lstep
let code = 0
set wr_singlescale
set wr_vecnames
while code < 16
  alterparam code = $&code
  reset
  tran $&step $&tstop 0 5p
  linearize v(xdut.xcore.ga0) v(xdut.xcore.gb0) v(xdut.xdl0.node) v(xdut.ck0) v(vdd)
  let gate_a = v(xdut.xcore.ga0)
  let gate_b = v(xdut.xcore.gb0)
  let starved = v(xdut.xdl0.node)
  let clock = v(xdut.ck0)
  let supply = v(vdd)
  wrdata duty_{$&code}.dat gate_a gate_b starved clock supply
  let code = code + 1
end
.endc
