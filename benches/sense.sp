* Hacsa sense amplifier: decision time and Q delay, two reads of opposite data
.include ../circuits/hacsa_periph.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param trim=5m

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* controls through kit buffers, 100 ps source edges
vrelease release_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 2.5n {vdd} 2.6n 0 4.2n 0 4.3n {vdd})
vrelease_b release_b_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 2.5n 0 2.6n {vdd} 4.2n {vdd} 4.3n 0)
vfire fire_source 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.5n {vdd} 2.6n 0 5.2n 0 5.3n {vdd})
xbuffer_pchb release_source 0 0 vdd_bench vdd_bench pchb sky130_fd_sc_hd__buf_2
xbuffer_dpchb release_source 0 0 vdd_bench vdd_bench dpchb sky130_fd_sc_hd__buf_2
xbuffer_cs0 release_source 0 0 vdd_bench vdd_bench cs0 sky130_fd_sc_hd__buf_2
xbuffer_cs0b release_b_source 0 0 vdd_bench vdd_bench cs0b sky130_fd_sc_hd__buf_2

* sae drives eight sense amplifiers, so it comes from a buf_8 here
xbuffer_sae fire_source 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_8

* the other seven sense amplifiers on sae (15 fF each) and the wire across eight bits
cload_sae sae 0 120f

* bitlines 50 mV below VDD on average, dl above dlb by trim in the first read and below it in the second
vdrop_bl vdd bl_source pwl(0 {0.05-trim/2} 2.6n {0.05-trim/2} 2.7n {0.05+trim/2})
vdrop_blb vdd blb_source pwl(0 {0.05+trim/2} 2.6n {0.05+trim/2} 2.7n {0.05-trim/2})
rsource_bl bl_source bl0 1k
rsource_blb blb_source blb0 1k

* bitline loads of the array, 30 fF each
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cbl3 bl3 0 30f
cblb3 blb3 0 30f

xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 0 0 0 cs0b vdd vdd vdd pchb dpchb 0 0 vdd sae q vdd 0 hacsa_periph

* Q load
xload_q 0 q 0 0 vdd_bench vdd_bench open_q sky130_fd_sc_hd__dfxtp_1
cwire_q q 0 10f

.ic v(xdut.xsense.stored)=0 v(xdut.xsense.stored_b)={vdd}
.save v(vdd) v(sae) v(q) v(xdut.xsense.sense_dl) v(xdut.xsense.sense_dlb) v(xdut.xsense.stored) v(xdut.xsense.stored_b)

.control
let init_errors = 0

* 5 mV each way
alterparam trim = 5m
reset
tran 5p 6.5n
let half = v(vdd)[0] / 2
let apart_one = v(xdut.xsense.sense_dlb) - v(xdut.xsense.sense_dl)
let apart_zero = v(xdut.xsense.sense_dl) - v(xdut.xsense.sense_dlb)
meas tran stored_early find v(xdut.xsense.stored) at=100p
meas tran stored_b_early find v(xdut.xsense.stored_b) at=100p
let init_errors = init_errors + (stored_early gt half) + (stored_b_early lt half)
meas tran fire_one when v(sae)=$&half rise=1
meas tran apart_one_at when apart_one=$&half rise=1
meas tran q_one_at when v(q)=$&half rise=1
meas tran fire_zero when v(sae)=$&half rise=2
meas tran apart_zero_at when apart_zero=$&half rise=1 td=3n
meas tran q_zero_at when v(q)=$&half fall=1
let decision = apart_one_at - fire_one
if apart_zero_at - fire_zero gt decision
  let decision = apart_zero_at - fire_zero
end
let q_delay = q_one_at - fire_one
if q_zero_at - fire_zero gt q_delay
  let q_delay = q_zero_at - fire_zero
end
let decision = decision * 1e9
let q_delay = q_delay * 1e9
echo "decision_5mv_ns = $&decision"
echo "q_5mv_ns = $&q_delay"

* 100 mV each way, a typical read
alterparam trim = 100m
reset
tran 5p 6.5n
let half = v(vdd)[0] / 2
let apart_one = v(xdut.xsense.sense_dlb) - v(xdut.xsense.sense_dl)
let apart_zero = v(xdut.xsense.sense_dl) - v(xdut.xsense.sense_dlb)
meas tran stored_early find v(xdut.xsense.stored) at=100p
meas tran stored_b_early find v(xdut.xsense.stored_b) at=100p
let init_errors = init_errors + (stored_early gt half) + (stored_b_early lt half)
meas tran fire_one when v(sae)=$&half rise=1
meas tran apart_one_at when apart_one=$&half rise=1
meas tran q_one_at when v(q)=$&half rise=1
meas tran fire_zero when v(sae)=$&half rise=2
meas tran apart_zero_at when apart_zero=$&half rise=1 td=3n
meas tran q_zero_at when v(q)=$&half fall=1
let decision = apart_one_at - fire_one
if apart_zero_at - fire_zero gt decision
  let decision = apart_zero_at - fire_zero
end
let q_delay = q_one_at - fire_one
if q_zero_at - fire_zero gt q_delay
  let q_delay = q_zero_at - fire_zero
end
let decision = decision * 1e9
let q_delay = q_delay * 1e9
echo "decision_100mv_ns = $&decision"
echo "q_100mv_ns = $&q_delay"
echo "init_errors = $&init_errors"
.endc
.end
