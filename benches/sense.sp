* Hacsa sense amplifier: decision time and Q delay, two reads of opposite data
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param trim=5m
.param open_at=1.1e-9

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* controls through kit buffers, 100 ps source edges
vrelease release_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 2.5n {vdd} 2.6n 0 4.2n 0 4.3n {vdd})
vrelease_b release_b_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 2.5n 0 2.6n {vdd} 4.2n {vdd} 4.3n 0)
vfire fire_source 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.5n {vdd} 2.6n 0 5.2n 0 5.3n {vdd})
xbuffer_pchb release_source 0 0 vdd_bench vdd_bench pchb sky130_fd_sc_hd__buf_2
xbuffer_dpchb release_source 0 0 vdd_bench vdd_bench dpchb sky130_fd_sc_hd__buf_2

* The column switch opens ahead of each strobe, as in the macro, so the amplifier senses the
* split held on the data lines. open_at is set in the control section from the buffers' delays.
vselect select_source 0 pwl(0 0 0.2n 0 0.3n {vdd} {open_at} {vdd} {open_at+1e-10} 0 4.2n 0 4.3n {vdd} {open_at+4e-9} {vdd} {open_at+4.1e-9} 0)
vselect_b select_b_source 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 {open_at} 0 {open_at+1e-10} {vdd} 4.2n {vdd} 4.3n 0 {open_at+4e-9} 0 {open_at+4.1e-9} {vdd})
xbuffer_cs0 select_source 0 0 vdd_bench vdd_bench cs0 sky130_fd_sc_hd__buf_2
xbuffer_cs0b select_b_source 0 0 vdd_bench vdd_bench cs0b sky130_fd_sc_hd__buf_2

* sae drives eight sense amplifiers, so it comes from a buf_8 here
xbuffer_sae fire_source 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_8

* the other seven sense amplifiers on sae (about 46 fF each: 2.55 um2 of gate and 16.5 fF of
* their own wire in the extraction) and 17 fF of wire across eight bits
cload_sae sae 0 340f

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

.ic v(xdut.xsense_stored)=0 v(xdut.xsense_stored_b)={vdd}
.save v(vdd) v(sae) v(cs0) v(cs0b) v(q) v(xdut.xsense_sense_dl) v(xdut.xsense_sense_dlb) v(xdut.xsense_stored) v(xdut.xsense_stored_b)

.control
let init_errors = 0

* switch 50% edge ahead of sae's 50% edge
let switch_lead_ns = 0.1

* A buffer's delay does not depend on when its input moves, so one run at the planned source
* times tells how far to move them.
let open_at = 1.2n - switch_lead_ns * 1n
alterparam open_at = $&open_at
reset
tran 5p 2n
let half = v(vdd)[0] / 2
meas tran sae_at when v(sae)=$&half rise=1
meas tran cs0_at when v(cs0)=$&half fall=1
meas tran cs0b_at when v(cs0b)=$&half rise=1
let opened = cs0_at
if cs0b_at gt opened
  let opened = cs0b_at
end
let open_at = open_at + sae_at - opened - switch_lead_ns * 1n
alterparam open_at = $&open_at

* 5 mV each way
alterparam trim = 5m
reset
tran 5p 7.5n
let half = v(vdd)[0] / 2
let apart_one = v(xdut.xsense_sense_dlb) - v(xdut.xsense_sense_dl)
let apart_zero = v(xdut.xsense_sense_dl) - v(xdut.xsense_sense_dlb)
meas tran stored_early find v(xdut.xsense_stored) at=100p
meas tran stored_b_early find v(xdut.xsense_stored_b) at=100p
let init_errors = init_errors + (stored_early gt half) + (stored_b_early lt half)
meas tran fire_one when v(sae)=$&half rise=1
meas tran apart_one_at when apart_one=$&half rise=1
meas tran q_one_at when v(q)=$&half rise=1
meas tran fire_zero when v(sae)=$&half rise=2
meas tran apart_zero_at when apart_zero=$&half rise=1 td=3n
meas tran q_zero_at when v(q)=$&half fall=1
meas tran lead_sae_one when v(sae)=$&half rise=1
meas tran lead_cs0_one when v(cs0)=$&half fall=1
meas tran lead_cs0b_one when v(cs0b)=$&half rise=1
meas tran lead_sae_zero when v(sae)=$&half rise=2
meas tran lead_cs0_zero when v(cs0)=$&half fall=2
meas tran lead_cs0b_zero when v(cs0b)=$&half rise=2
let lead_one = lead_sae_one - lead_cs0_one
if lead_sae_one - lead_cs0b_one lt lead_one
  let lead_one = lead_sae_one - lead_cs0b_one
end
let lead_zero = lead_sae_zero - lead_cs0_zero
if lead_sae_zero - lead_cs0b_zero lt lead_zero
  let lead_zero = lead_sae_zero - lead_cs0b_zero
end
let lead_ok = 0
if abs(lead_one / 1n - switch_lead_ns) < 0.005 and abs(lead_zero / 1n - switch_lead_ns) < 0.005
  let lead_ok = 1
end
if lead_ok = 0
  echo "error: the column switch did not open $&switch_lead_ns ns ahead of sae"
  quit 1
end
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
tran 5p 7.5n
let half = v(vdd)[0] / 2
let apart_one = v(xdut.xsense_sense_dlb) - v(xdut.xsense_sense_dl)
let apart_zero = v(xdut.xsense_sense_dl) - v(xdut.xsense_sense_dlb)
meas tran stored_early find v(xdut.xsense_stored) at=100p
meas tran stored_b_early find v(xdut.xsense_stored_b) at=100p
let init_errors = init_errors + (stored_early gt half) + (stored_b_early lt half)
meas tran fire_one when v(sae)=$&half rise=1
meas tran apart_one_at when apart_one=$&half rise=1
meas tran q_one_at when v(q)=$&half rise=1
meas tran fire_zero when v(sae)=$&half rise=2
meas tran apart_zero_at when apart_zero=$&half rise=1 td=3n
meas tran q_zero_at when v(q)=$&half fall=1
meas tran lead_sae_one when v(sae)=$&half rise=1
meas tran lead_cs0_one when v(cs0)=$&half fall=1
meas tran lead_cs0b_one when v(cs0b)=$&half rise=1
meas tran lead_sae_zero when v(sae)=$&half rise=2
meas tran lead_cs0_zero when v(cs0)=$&half fall=2
meas tran lead_cs0b_zero when v(cs0b)=$&half rise=2
let lead_one = lead_sae_one - lead_cs0_one
if lead_sae_one - lead_cs0b_one lt lead_one
  let lead_one = lead_sae_one - lead_cs0b_one
end
let lead_zero = lead_sae_zero - lead_cs0_zero
if lead_sae_zero - lead_cs0b_zero lt lead_zero
  let lead_zero = lead_sae_zero - lead_cs0b_zero
end
let lead_ok = 0
if abs(lead_one / 1n - switch_lead_ns) < 0.005 and abs(lead_zero / 1n - switch_lead_ns) < 0.005
  let lead_ok = 1
end
if lead_ok = 0
  echo "error: the column switch did not open $&switch_lead_ns ns ahead of sae"
  quit 1
end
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
