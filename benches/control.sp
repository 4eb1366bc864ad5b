* Hacsa control bench: clock, input latches, decoders and strobe
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/hacsa_row_decoder.sp

* supplies
vmacro vdd_macro 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, 5 ns high and 3 ns low
vclk clk_source 0 pwl(0.00n 0 2.95n 0 3.05n {vdd} 7.95n {vdd} 8.05n 0 10.95n 0 11.05n {vdd} 15.95n {vdd} 16.05n 0 18.95n 0 19.05n {vdd} 23.95n {vdd} 24.05n 0 26.95n 0 27.05n {vdd} 31.95n {vdd} 32.05n 0)
xbuffer_clk clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* write, read, idle with the inputs moved in its high phase, read
vce ce_source 0 pwl(0.00n {vdd} 11.45n {vdd} 11.55n 0 19.45n 0 19.55n {vdd})
xbuffer_ce ce_source 0 0 vdd_bench vdd_bench ce sky130_fd_sc_hd__buf_2
vwe we_source 0 pwl(0.00n {vdd} 3.45n {vdd} 3.55n 0 11.45n 0 11.55n {vdd} 19.45n {vdd} 19.55n 0 27.45n 0 27.55n {vdd})
xbuffer_we we_source 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
va0 a0_source 0 pwl(0.00n 0 3.45n 0 3.55n {vdd} 19.45n {vdd} 19.55n 0)
xbuffer_a0 a0_source 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
va1 a1_source 0 pwl(0.00n {vdd} 3.45n {vdd} 3.55n 0 11.45n 0 11.55n {vdd} 19.45n {vdd} 19.55n 0)
xbuffer_a1 a1_source 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
va2 a2_source 0 pwl(0.00n {vdd} 11.45n {vdd} 11.55n 0)
xbuffer_a2 a2_source 0 0 vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
va3 a3_source 0 pwl(0.00n 0 3.45n 0 3.55n {vdd} 27.45n {vdd} 27.55n 0)
xbuffer_a3 a3_source 0 0 vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
va4 a4_source 0 pwl(0.00n {vdd} 11.45n {vdd} 11.55n 0)
xbuffer_a4 a4_source 0 0 vdd_bench vdd_bench a4 sky130_fd_sc_hd__buf_2
va5 a5_source 0 pwl(0.00n 0 3.45n 0 3.55n {vdd} 19.45n {vdd} 19.55n 0)
xbuffer_a5 a5_source 0 0 vdd_bench vdd_bench a5 sky130_fd_sc_hd__buf_2
va6 a6_source 0 pwl(0.00n 0 3.45n 0 3.55n {vdd} 11.45n {vdd} 11.55n 0 19.45n 0 19.55n {vdd} 27.45n {vdd} 27.55n 0)
xbuffer_a6 a6_source 0 0 vdd_bench vdd_bench a6 sky130_fd_sc_hd__buf_2
vdata data_source 0 0
xbuffer_data data_source 0 0 vdd_bench vdd_bench data sky130_fd_sc_hd__buf_2

* control, latches and decoders
xcontrol clk ce we lclk lclkb wlen wen sae csen pchb dpchb vdd_macro 0 hacsa_control
xlatch_a0 a0 lclk lclkb al0 alb0 vdd_macro 0 hacsa_latch
xlatch_a1 a1 lclk lclkb al1 alb1 vdd_macro 0 hacsa_latch
xlatch_a2 a2 lclk lclkb al2 alb2 vdd_macro 0 hacsa_latch
xlatch_a3 a3 lclk lclkb al3 alb3 vdd_macro 0 hacsa_latch
xlatch_a4 a4 lclk lclkb al4 alb4 vdd_macro 0 hacsa_latch
xlatch_a5 a5 lclk lclkb al5 alb5 vdd_macro 0 hacsa_latch
xlatch_a6 a6 lclk lclkb al6 alb6 vdd_macro 0 hacsa_latch
xlatch_d0 data lclk lclkb dl0 dlb0 vdd_macro 0 hacsa_latch
xlatch_d1 data lclk lclkb dl1 dlb1 vdd_macro 0 hacsa_latch
xlatch_d2 data lclk lclkb dl2 dlb2 vdd_macro 0 hacsa_latch
xlatch_d3 data lclk lclkb dl3 dlb3 vdd_macro 0 hacsa_latch
xlatch_d4 data lclk lclkb dl4 dlb4 vdd_macro 0 hacsa_latch
xlatch_d5 data lclk lclkb dl5 dlb5 vdd_macro 0 hacsa_latch
xlatch_d6 data lclk lclkb dl6 dlb6 vdd_macro 0 hacsa_latch
xlatch_d7 data lclk lclkb dl7 dlb7 vdd_macro 0 hacsa_latch
xrow al2 alb2 al3 alb3 al4 alb4 al5 alb5 al6 alb6 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd_macro 0 hacsa_row_decoder
xcolumn_decoder al0 alb0 al1 alb1 csen cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b vdd_macro 0 hacsa_col_decoder

* wire on the latch clock, wlen and address lines
cwire_lclk lclk 0 20f
cwire_lclkb lclkb 0 20f
cwire_wlen wlen 0 10f
cwire_al0 al0 0 20f
cwire_alb0 alb0 0 20f
cwire_al1 al1 0 20f
cwire_alb1 alb1 0 20f
cwire_al2 al2 0 20f
cwire_alb2 alb2 0 20f
cwire_al3 al3 0 20f
cwire_alb3 alb3 0 20f
cwire_al4 al4 0 20f
cwire_alb4 alb4 0 20f
cwire_al5 al5 0 20f
cwire_alb5 alb5 0 20f
cwire_al6 al6 0 20f
cwire_alb6 alb6 0 20f

* data latches drive one write driver each
cload_dl0 dl0 0 5f
cload_dlb0 dlb0 0 5f
cload_dl1 dl1 0 5f
cload_dlb1 dlb1 0 5f
cload_dl2 dl2 0 5f
cload_dlb2 dlb2 0 5f
cload_dl3 dl3 0 5f
cload_dlb3 dlb3 0 5f
cload_dl4 dl4 0 5f
cload_dlb4 dlb4 0 5f
cload_dl5 dl5 0 5f
cload_dlb5 dlb5 0 5f
cload_dl6 dl6 0 5f
cload_dlb6 dlb6 0 5f
cload_dl7 dl7 0 5f
cload_dlb7 dlb7 0 5f

* word lines: 64 access gates (77 fF) and 85 um of wire (17 fF, 77 ohm) as two RC sections
rwl0a wl0 wlm0 38.5
cwl0a wlm0 0 47f
rwl0b wlm0 wlf0 38.5
cwl0b wlf0 0 47f
rwl1a wl1 wlm1 38.5
cwl1a wlm1 0 47f
rwl1b wlm1 wlf1 38.5
cwl1b wlf1 0 47f
rwl2a wl2 wlm2 38.5
cwl2a wlm2 0 47f
rwl2b wlm2 wlf2 38.5
cwl2b wlf2 0 47f
rwl3a wl3 wlm3 38.5
cwl3a wlm3 0 47f
rwl3b wlm3 wlf3 38.5
cwl3b wlf3 0 47f
rwl4a wl4 wlm4 38.5
cwl4a wlm4 0 47f
rwl4b wlm4 wlf4 38.5
cwl4b wlf4 0 47f
rwl5a wl5 wlm5 38.5
cwl5a wlm5 0 47f
rwl5b wlm5 wlf5 38.5
cwl5b wlf5 0 47f
rwl6a wl6 wlm6 38.5
cwl6a wlm6 0 47f
rwl6b wlm6 wlf6 38.5
cwl6b wlf6 0 47f
rwl7a wl7 wlm7 38.5
cwl7a wlm7 0 47f
rwl7b wlm7 wlf7 38.5
cwl7b wlf7 0 47f
rwl8a wl8 wlm8 38.5
cwl8a wlm8 0 47f
rwl8b wlm8 wlf8 38.5
cwl8b wlf8 0 47f
rwl9a wl9 wlm9 38.5
cwl9a wlm9 0 47f
rwl9b wlm9 wlf9 38.5
cwl9b wlf9 0 47f
rwl10a wl10 wlm10 38.5
cwl10a wlm10 0 47f
rwl10b wlm10 wlf10 38.5
cwl10b wlf10 0 47f
rwl11a wl11 wlm11 38.5
cwl11a wlm11 0 47f
rwl11b wlm11 wlf11 38.5
cwl11b wlf11 0 47f
rwl12a wl12 wlm12 38.5
cwl12a wlm12 0 47f
rwl12b wlm12 wlf12 38.5
cwl12b wlf12 0 47f
rwl13a wl13 wlm13 38.5
cwl13a wlm13 0 47f
rwl13b wlm13 wlf13 38.5
cwl13b wlf13 0 47f
rwl14a wl14 wlm14 38.5
cwl14a wlm14 0 47f
rwl14b wlm14 wlf14 38.5
cwl14b wlf14 0 47f
rwl15a wl15 wlm15 38.5
cwl15a wlm15 0 47f
rwl15b wlm15 wlf15 38.5
cwl15b wlf15 0 47f
rwl16a wl16 wlm16 38.5
cwl16a wlm16 0 47f
rwl16b wlm16 wlf16 38.5
cwl16b wlf16 0 47f
rwl17a wl17 wlm17 38.5
cwl17a wlm17 0 47f
rwl17b wlm17 wlf17 38.5
cwl17b wlf17 0 47f
rwl18a wl18 wlm18 38.5
cwl18a wlm18 0 47f
rwl18b wlm18 wlf18 38.5
cwl18b wlf18 0 47f
rwl19a wl19 wlm19 38.5
cwl19a wlm19 0 47f
rwl19b wlm19 wlf19 38.5
cwl19b wlf19 0 47f
rwl20a wl20 wlm20 38.5
cwl20a wlm20 0 47f
rwl20b wlm20 wlf20 38.5
cwl20b wlf20 0 47f
rwl21a wl21 wlm21 38.5
cwl21a wlm21 0 47f
rwl21b wlm21 wlf21 38.5
cwl21b wlf21 0 47f
rwl22a wl22 wlm22 38.5
cwl22a wlm22 0 47f
rwl22b wlm22 wlf22 38.5
cwl22b wlf22 0 47f
rwl23a wl23 wlm23 38.5
cwl23a wlm23 0 47f
rwl23b wlm23 wlf23 38.5
cwl23b wlf23 0 47f
rwl24a wl24 wlm24 38.5
cwl24a wlm24 0 47f
rwl24b wlm24 wlf24 38.5
cwl24b wlf24 0 47f
rwl25a wl25 wlm25 38.5
cwl25a wlm25 0 47f
rwl25b wlm25 wlf25 38.5
cwl25b wlf25 0 47f
rwl26a wl26 wlm26 38.5
cwl26a wlm26 0 47f
rwl26b wlm26 wlf26 38.5
cwl26b wlf26 0 47f
rwl27a wl27 wlm27 38.5
cwl27a wlm27 0 47f
rwl27b wlm27 wlf27 38.5
cwl27b wlf27 0 47f
rwl28a wl28 wlm28 38.5
cwl28a wlm28 0 47f
rwl28b wlm28 wlf28 38.5
cwl28b wlf28 0 47f
rwl29a wl29 wlm29 38.5
cwl29a wlm29 0 47f
rwl29b wlm29 wlf29 38.5
cwl29b wlf29 0 47f
rwl30a wl30 wlm30 38.5
cwl30a wlm30 0 47f
rwl30b wlm30 wlf30 38.5
cwl30b wlf30 0 47f
rwl31a wl31 wlm31 38.5
cwl31a wlm31 0 47f
rwl31b wlm31 wlf31 38.5
cwl31b wlf31 0 47f

* column selects: eight switch gates of 2 fF and 16.6 fF of wire
cload_cs0 cs0 0 32.6f
cload_cs0b cs0b 0 32.6f
cload_cs1 cs1 0 32.6f
cload_cs1b cs1b 0 32.6f
cload_cs2 cs2 0 32.6f
cload_cs2b cs2b 0 32.6f
cload_cs3 cs3 0 32.6f
cload_cs3b cs3b 0 32.6f

* control lines across the eight bits, 16.6 fF of wire each
cload_sae sae 0 64.6f
cload_pchb pchb 0 112.6f
cload_dpchb dpchb 0 56.6f
cload_wen wen 0 48.6f
cwire_csen csen 0 16.6f

* latches start as the first cycle's inputs
.ic v(xcontrol.xlatch_ce.stored)={vdd} v(xcontrol.xlatch_ce.stored_b)=0
.ic v(xcontrol.xlatch_we.stored)={vdd} v(xcontrol.xlatch_we.stored_b)=0
.ic v(xlatch_a0.stored)=0 v(xlatch_a0.stored_b)={vdd}
.ic v(xlatch_a1.stored)={vdd} v(xlatch_a1.stored_b)=0
.ic v(xlatch_a2.stored)={vdd} v(xlatch_a2.stored_b)=0
.ic v(xlatch_a3.stored)=0 v(xlatch_a3.stored_b)={vdd}
.ic v(xlatch_a4.stored)={vdd} v(xlatch_a4.stored_b)=0
.ic v(xlatch_a5.stored)=0 v(xlatch_a5.stored_b)={vdd}
.ic v(xlatch_a6.stored)=0 v(xlatch_a6.stored_b)={vdd}
.ic v(xlatch_d0.stored)=0 v(xlatch_d0.stored_b)={vdd}
.ic v(xlatch_d1.stored)=0 v(xlatch_d1.stored_b)={vdd}
.ic v(xlatch_d2.stored)=0 v(xlatch_d2.stored_b)={vdd}
.ic v(xlatch_d3.stored)=0 v(xlatch_d3.stored_b)={vdd}
.ic v(xlatch_d4.stored)=0 v(xlatch_d4.stored_b)={vdd}
.ic v(xlatch_d5.stored)=0 v(xlatch_d5.stored_b)={vdd}
.ic v(xlatch_d6.stored)=0 v(xlatch_d6.stored_b)={vdd}
.ic v(xlatch_d7.stored)=0 v(xlatch_d7.stored_b)={vdd}

.save v(clk) v(lclk) v(lclkb) v(xcontrol.clki) v(wlen) v(wen) v(sae) v(csen) v(pchb) v(dpchb)
.save v(vdd_macro) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
.save v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21)
.save v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wlf5)
.save v(wlf18) v(wlf31) v(cs0) v(cs1) v(cs2) v(cs3) v(xcontrol.xlatch_ce.stored)
.save v(xcontrol.xlatch_ce.stored_b) v(xcontrol.xlatch_we.stored) v(xcontrol.xlatch_we.stored_b)
.save v(xlatch_a0.stored) v(xlatch_a0.stored_b) v(xlatch_a1.stored) v(xlatch_a1.stored_b)
.save v(xlatch_a2.stored) v(xlatch_a2.stored_b) v(xlatch_a3.stored) v(xlatch_a3.stored_b)
.save v(xlatch_a4.stored) v(xlatch_a4.stored_b) v(xlatch_a5.stored) v(xlatch_a5.stored_b)
.save v(xlatch_a6.stored) v(xlatch_a6.stored_b) v(xlatch_d0.stored) v(xlatch_d0.stored_b)
.save v(xlatch_d1.stored) v(xlatch_d1.stored_b) v(xlatch_d2.stored) v(xlatch_d2.stored_b)
.save v(xlatch_d3.stored) v(xlatch_d3.stored_b) v(xlatch_d4.stored) v(xlatch_d4.stored_b)
.save v(xlatch_d5.stored) v(xlatch_d5.stored_b) v(xlatch_d6.stored) v(xlatch_d6.stored_b)
.save v(xlatch_d7.stored) v(xlatch_d7.stored_b)
.options interp

.control
tran 10p 35n
let half = v(vdd_macro)[0] / 2

* initial state, 100 ps in (sample 10 of the 10 ps grid)
let init_errors = 0
if abs(time[10] - 100p) gt 1p
  let init_errors = init_errors + 1
end
if v(xcontrol.xlatch_ce.stored)[10] lt half
  let init_errors = init_errors + 1
end
if v(xcontrol.xlatch_ce.stored_b)[10] gt half
  let init_errors = init_errors + 1
end
if v(xcontrol.xlatch_we.stored)[10] lt half
  let init_errors = init_errors + 1
end
if v(xcontrol.xlatch_we.stored_b)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a0.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a0.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_a1.stored)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_a1.stored_b)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a2.stored)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_a2.stored_b)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a3.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a3.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_a4.stored)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_a4.stored_b)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a5.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a5.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_a6.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_a6.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d0.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d0.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d1.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d1.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d2.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d2.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d3.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d3.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d4.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d4.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d5.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d5.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d6.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d6.stored_b)[10] lt half
  let init_errors = init_errors + 1
end
if v(xlatch_d7.stored)[10] gt half
  let init_errors = init_errors + 1
end
if v(xlatch_d7.stored_b)[10] lt half
  let init_errors = init_errors + 1
end

* clock edges at the pin
meas tran clk_rise1 when v(clk)=half rise=1
meas tran clk_fall1 when v(clk)=half fall=1
meas tran clk_rise2 when v(clk)=half rise=2
meas tran clk_fall2 when v(clk)=half fall=2
meas tran clk_rise3 when v(clk)=half rise=3
meas tran clk_fall3 when v(clk)=half fall=3
meas tran clk_rise4 when v(clk)=half rise=4
meas tran clk_fall4 when v(clk)=half fall=4

* latch closing
let latch_close_ns = 0
let lclkb_close_ns = 0
meas tran lclk_rise1 when v(lclk)=half rise=1 td=2.9n
let t = (lclk_rise1 - clk_rise1) * 1e9
if t gt latch_close_ns
  let latch_close_ns = t
end
meas tran lclkb_fall1 when v(lclkb)=half fall=1 td=2.9n
let t = (lclkb_fall1 - clk_rise1) * 1e9
if t gt lclkb_close_ns
  let lclkb_close_ns = t
end
meas tran lclk_rise2 when v(lclk)=half rise=1 td=10.9n
let t = (lclk_rise2 - clk_rise2) * 1e9
if t gt latch_close_ns
  let latch_close_ns = t
end
meas tran lclkb_fall2 when v(lclkb)=half fall=1 td=10.9n
let t = (lclkb_fall2 - clk_rise2) * 1e9
if t gt lclkb_close_ns
  let lclkb_close_ns = t
end
meas tran lclk_rise3 when v(lclk)=half rise=1 td=18.9n
let t = (lclk_rise3 - clk_rise3) * 1e9
if t gt latch_close_ns
  let latch_close_ns = t
end
meas tran lclkb_fall3 when v(lclkb)=half fall=1 td=18.9n
let t = (lclkb_fall3 - clk_rise3) * 1e9
if t gt lclkb_close_ns
  let lclkb_close_ns = t
end
meas tran lclk_rise4 when v(lclk)=half rise=1 td=26.9n
let t = (lclk_rise4 - clk_rise4) * 1e9
if t gt latch_close_ns
  let latch_close_ns = t
end
meas tran lclkb_fall4 when v(lclkb)=half fall=1 td=26.9n
let t = (lclkb_fall4 - clk_rise4) * 1e9
if t gt lclkb_close_ns
  let lclkb_close_ns = t
end

* internal clock
let clki_ns = 0
meas tran clki_rise1 when v(xcontrol.clki)=half rise=1 td=2.9n
let t = (clki_rise1 - clk_rise1) * 1e9
if t gt clki_ns
  let clki_ns = t
end
meas tran clki_rise2 when v(xcontrol.clki)=half rise=1 td=10.9n
let t = (clki_rise2 - clk_rise2) * 1e9
if t gt clki_ns
  let clki_ns = t
end
meas tran clki_rise4 when v(xcontrol.clki)=half rise=1 td=26.9n
let t = (clki_rise4 - clk_rise4) * 1e9
if t gt clki_ns
  let clki_ns = t
end

* selected word line at the far end, and the bitline precharge around it
let wl_ns = 0
let wl_from_clki_ns = 0
let precharge_lead_ns = 1e3
let precharge_lag_ns = 1e3
meas tran wl_rise1 when v(wlf5)=half rise=1 td=2.9n
meas tran wl_fall1 when v(wlf5)=half fall=1 td=2.9n
meas tran near_rise1 when v(wl5)=half rise=1 td=2.9n
meas tran pchb_rise1 when v(pchb)=half rise=1 td=2.9n
meas tran pchb_fall1 when v(pchb)=half fall=1 td=2.9n
let t = (wl_rise1 - clk_rise1) * 1e9
if t gt wl_ns
  let wl_ns = t
end
let t = (wl_rise1 - clki_rise1) * 1e9
if t gt wl_from_clki_ns
  let wl_from_clki_ns = t
end
let t = (near_rise1 - pchb_rise1) * 1e9
if t lt precharge_lead_ns
  let precharge_lead_ns = t
end
let t = (pchb_fall1 - wl_fall1) * 1e9
if t lt precharge_lag_ns
  let precharge_lag_ns = t
end
meas tran wl_rise2 when v(wlf31)=half rise=1 td=10.9n
meas tran wl_fall2 when v(wlf31)=half fall=1 td=10.9n
meas tran near_rise2 when v(wl31)=half rise=1 td=10.9n
meas tran pchb_rise2 when v(pchb)=half rise=1 td=10.9n
meas tran pchb_fall2 when v(pchb)=half fall=1 td=10.9n
let t = (wl_rise2 - clk_rise2) * 1e9
if t gt wl_ns
  let wl_ns = t
end
let t = (wl_rise2 - clki_rise2) * 1e9
if t gt wl_from_clki_ns
  let wl_from_clki_ns = t
end
let t = (near_rise2 - pchb_rise2) * 1e9
if t lt precharge_lead_ns
  let precharge_lead_ns = t
end
let t = (pchb_fall2 - wl_fall2) * 1e9
if t lt precharge_lag_ns
  let precharge_lag_ns = t
end
meas tran wl_rise4 when v(wlf18)=half rise=1 td=26.9n
meas tran wl_fall4 when v(wlf18)=half fall=1 td=26.9n
meas tran near_rise4 when v(wl18)=half rise=1 td=26.9n
meas tran pchb_rise4 when v(pchb)=half rise=1 td=26.9n
meas tran pchb_fall4 when v(pchb)=half fall=1 td=26.9n
let t = (wl_rise4 - clk_rise4) * 1e9
if t gt wl_ns
  let wl_ns = t
end
let t = (wl_rise4 - clki_rise4) * 1e9
if t gt wl_from_clki_ns
  let wl_from_clki_ns = t
end
let t = (near_rise4 - pchb_rise4) * 1e9
if t lt precharge_lead_ns
  let precharge_lead_ns = t
end
let t = (pchb_fall4 - wl_fall4) * 1e9
if t lt precharge_lag_ns
  let precharge_lag_ns = t
end

* data-line precharge after the column switch opens
let dl_precharge_lag_ns = 1e3
meas tran cs_fall1 when v(cs2)=half fall=1 td=2.9n
meas tran dpchb_fall1 when v(dpchb)=half fall=1 td=2.9n
let t = (dpchb_fall1 - cs_fall1) * 1e9
if t lt dl_precharge_lag_ns
  let dl_precharge_lag_ns = t
end
meas tran cs_fall2 when v(cs1)=half fall=1 td=10.9n
meas tran dpchb_fall2 when v(dpchb)=half fall=1 td=10.9n
let t = (dpchb_fall2 - cs_fall2) * 1e9
if t lt dl_precharge_lag_ns
  let dl_precharge_lag_ns = t
end
meas tran cs_fall4 when v(cs0)=half fall=1 td=26.9n
meas tran dpchb_fall4 when v(dpchb)=half fall=1 td=26.9n
let t = (dpchb_fall4 - cs_fall4) * 1e9
if t lt dl_precharge_lag_ns
  let dl_precharge_lag_ns = t
end

* strobe
let sae_delay_ns = 1e3
let sae_width_ns = 1e3
meas tran sae_rise2 when v(sae)=half rise=1 td=10.9n
meas tran sae_fall2 when v(sae)=half fall=1 td=10.9n
let t = (sae_rise2 - wl_rise2) * 1e9
if t lt sae_delay_ns
  let sae_delay_ns = t
end
let t = (sae_fall2 - sae_rise2) * 1e9
if t lt sae_width_ns
  let sae_width_ns = t
end
meas tran sae_rise4 when v(sae)=half rise=1 td=26.9n
meas tran sae_fall4 when v(sae)=half fall=1 td=26.9n
let t = (sae_rise4 - wl_rise4) * 1e9
if t lt sae_delay_ns
  let sae_delay_ns = t
end
let t = (sae_fall4 - sae_rise4) * 1e9
if t lt sae_width_ns
  let sae_width_ns = t
end

* word lines above VDD/2
let raised = v(wl0) gt half
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let raised = raised + (v(wl$r) gt half)
end

* rule 6, and no strobe, write or column enable where none belongs
let wl_overlap_errors = 0
let select_errors = 0
let count_high1 = vecmax(raised[300,950])
let selected_high1 = vecmax(v(wl5)[300,950])
if count_high1 ne 1 or selected_high1 lt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let count_low1 = vecmax(raised[950,1120])
if count_low1 gt 0
  let wl_overlap_errors = wl_overlap_errors + 1
end
let cs0_high1 = vecmax(v(cs0)[300,950])
if cs0_high1 gt half
  let select_errors = select_errors + 1
end
let cs1_high1 = vecmax(v(cs1)[300,950])
if cs1_high1 gt half
  let select_errors = select_errors + 1
end
let cs2_high1 = vecmax(v(cs2)[300,950])
if cs2_high1 lt half
  let select_errors = select_errors + 1
end
let cs3_high1 = vecmax(v(cs3)[300,950])
if cs3_high1 gt half
  let select_errors = select_errors + 1
end
let sae_high1 = vecmax(v(sae)[300,1100])
if sae_high1 gt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let count_high2 = vecmax(raised[1100,1750])
let selected_high2 = vecmax(v(wl31)[1100,1750])
if count_high2 ne 1 or selected_high2 lt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let count_low2 = vecmax(raised[1750,1920])
if count_low2 gt 0
  let wl_overlap_errors = wl_overlap_errors + 1
end
let cs0_high2 = vecmax(v(cs0)[1100,1750])
if cs0_high2 gt half
  let select_errors = select_errors + 1
end
let cs1_high2 = vecmax(v(cs1)[1100,1750])
if cs1_high2 lt half
  let select_errors = select_errors + 1
end
let cs2_high2 = vecmax(v(cs2)[1100,1750])
if cs2_high2 gt half
  let select_errors = select_errors + 1
end
let cs3_high2 = vecmax(v(cs3)[1100,1750])
if cs3_high2 gt half
  let select_errors = select_errors + 1
end
meas tran sae_end2 when v(sae)=half fall=1 td=10.9n
if sae_end2 gt clk_fall2 + 1.5e-9
  let wl_overlap_errors = wl_overlap_errors + 1
end
let wen_high2 = vecmax(v(wen)[1100,1900])
if wen_high2 gt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let count_idle3 = vecmax(raised[1920,2720])
if count_idle3 gt 0
  let wl_overlap_errors = wl_overlap_errors + 1
end
let sae_idle3 = vecmax(v(sae)[1900,2700])
if sae_idle3 gt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let wen_idle3 = vecmax(v(wen)[1900,2700])
if wen_idle3 gt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let csen_idle3 = vecmax(v(csen)[1900,2700])
if csen_idle3 gt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let count_high4 = vecmax(raised[2700,3350])
let selected_high4 = vecmax(v(wl18)[2700,3350])
if count_high4 ne 1 or selected_high4 lt half
  let wl_overlap_errors = wl_overlap_errors + 1
end
let count_low4 = vecmax(raised[3350,3500])
if count_low4 gt 0
  let wl_overlap_errors = wl_overlap_errors + 1
end
let cs0_high4 = vecmax(v(cs0)[2700,3350])
if cs0_high4 lt half
  let select_errors = select_errors + 1
end
let cs1_high4 = vecmax(v(cs1)[2700,3350])
if cs1_high4 gt half
  let select_errors = select_errors + 1
end
let cs2_high4 = vecmax(v(cs2)[2700,3350])
if cs2_high4 gt half
  let select_errors = select_errors + 1
end
let cs3_high4 = vecmax(v(cs3)[2700,3350])
if cs3_high4 gt half
  let select_errors = select_errors + 1
end
meas tran sae_end4 when v(sae)=half fall=1 td=26.9n
if sae_end4 gt clk_fall4 + 1.5e-9
  let wl_overlap_errors = wl_overlap_errors + 1
end
let wen_high4 = vecmax(v(wen)[2700,3500])
if wen_high4 gt half
  let wl_overlap_errors = wl_overlap_errors + 1
end

print latch_close_ns
print lclkb_close_ns
print clki_ns
print wl_ns
print wl_from_clki_ns
print sae_delay_ns
print sae_width_ns
print precharge_lead_ns
print precharge_lag_ns
print dl_precharge_lag_ns
print wl_overlap_errors
print select_errors
print init_errors
.endc
.end
