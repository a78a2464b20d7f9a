* levels: DC operating point of the macro, for the level tables

* The loop's inner nodes and devices are named as in its flat extraction (xmixer_tailp for
* xmixer.tailp). The tail units come back unnamed, so the tail current is read as the input
* pair's collector current, which is the tail's less the pair's base current.

.include fixture.spice

.control
op
let input_pair_emitter = v(xdut.xloop.xmixer_tailp)
let quad_emitter = v(xdut.xloop.xmixer_ea)
let quad_base = v(xdut.xloop.xmixer_qp)
let tia_base = v(xdut.xloop.mixp)
let tia_emitter = v(xdut.xloop.xtia_te)
let tia_tail_collector = v(xdut.xloop.xtia_tc)
let tia_output = v(xdut.xloop.tiap)
let first_follower_output = v(xdut.midp)
let second_follower_output = v(xdut.xloop.lop)
let buffer_output = v(outp)
let vcm_in = v(xdut.vcm_in)
let vcm_lo = v(xdut.vcm_lo)
let vbn = v(xdut.vbn)
let iref_port = v(iref)
let mixer_tail_ma = 1e3 * (@q.xdut.xloop.xmixer_xq1.qnpn13g2[ic] + @q.xdut.xloop.xmixer_xq2.qnpn13g2[ic])
let tia_tail_ma = 1e3 * @q.xdut.xloop.xtia_xqt.qnpn13g2[ic]
let first_follower_ma = 1e3 * @q.xdut.xloop.xshifter_xq1p.qnpn13g2[ic]
let second_follower_ma = 1e3 * @q.xdut.xloop.xshifter_xq2p.qnpn13g2[ic]
let buffer_ma = 1e3 * @q.xdut.xbuffer.xqp.qnpn13g2[ic]
let tia_reference_ma = 1e3 * @q.xdut.xloop.xtia_xqr.qnpn13g2[ic]
let quad_vbe = v(xdut.xloop.xmixer_qp) - v(xdut.xloop.xmixer_ea)
let supply_ma = -1e3 * (i(vcc) + i(viref))
print input_pair_emitter quad_emitter quad_base tia_base tia_emitter tia_tail_collector tia_output
print first_follower_output second_follower_output buffer_output vcm_in vcm_lo vbn quad_vbe iref_port
print mixer_tail_ma tia_tail_ma first_follower_ma second_follower_ma buffer_ma tia_reference_ma supply_ma
.endc
.end
