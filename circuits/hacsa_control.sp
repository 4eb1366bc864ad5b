* Hacsa control: clocks, enables, precharge timing and the read strobe

.subckt hacsa_strobe_stage in out vdd vss
xp_first mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 45 ps an inverter
xn_first mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, half the pfet width
xp_second out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first inverter
xn_second out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first inverter
.ends hacsa_strobe_stage

.subckt hacsa_control clk ce we lclk lclkb wlen wen sae csen pchb dpchb vdd vss

* clock buffer
* CLK1 is made by two first inverters, one for the latch clock and one for the precharge
* clocks, so neither load slows the other's edge. clki has a branch of its own as well.
xp_clk1b_latch clk1b_latch clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ opening edge, not critical
xn_clk1b_latch clk1b_latch clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closing edge, 25 fF in 20 ps
xp_clk1b_precharge clk1b_precharge clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ precharge-on edge waits for the replicas anyway
xn_clk1b_precharge clk1b_precharge clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge-off edge, 40 fF in 25 ps
xp_clkib clkib clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 9 um clki inverter
xn_clkib clkib clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising-clock edge, 14 fF in 20 ps
xp_clki clki clkib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ five gate inputs, about 35 fF, in 40 ps
xn_clki clki clkib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet

* input latches
xlatch_ce ce lclk lclkb ce_latched ce_latched_b vdd vss hacsa_latch
xlatch_we we lclk lclkb we_latched we_latched_b vdd vss hacsa_latch

* latch clock
* lclk is NAND(clk1b_latch, ...), which is CLK1 | clki | wlen | wen | sae with one gate
* fewer on the closing edge than an OR after CLK1.
xp_row_clki row_p clki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, as the wen and sae NOR
xp_row_wlen row_quiet wlen row_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its stack partner
xn_row_clki row_quiet clki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one NAND input, light load
xn_row_wlen row_quiet wlen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the clki nfet
xp_bit_wen bit_p wen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, opens the latches 0.1 ns after SAE falls
xp_bit_sae bit_quiet sae bit_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its stack partner
xn_bit_wen bit_quiet wen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one NAND input, light load
xn_bit_sae bit_quiet sae vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the wen nfet
xp_lclk_clk lclk clk1b_latch vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ closes 17 latches, about 70 fF, in 45 ps
xp_lclk_row lclk row_quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds lclk after CLK1 falls, not timed
xp_lclk_bit lclk bit_quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds lclk after CLK1 falls, not timed
xn_lclk_bit lclk bit_quiet lclk_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opening edge, a 3-stack into 80 fF in about 0.1 ns
xn_lclk_row lclk_a row_quiet lclk_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stack top
xn_lclk_clk lclk_b clk1b_latch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stack top
xp_lclkb lclkb lclk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ opening edge, 50 fF
xn_lclkb lclkb lclk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ closing edge, 50 fF in 25 ps

* word-line enable
xn_wlen_clki wlen_b clki wlen_n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3-stack into the 42 fF output inverter
xn_wlen_ce wlen_n1 ce_latched wlen_n2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the stack top
xn_wlen_strobe wlen_n2 strobe_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the stack top
xp_wlen_clki wlen_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starts the word-line turn-off, 40 fF in 60 ps
xp_wlen_ce wlen_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ never switches in the high phase
xp_wlen_strobe wlen_b strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts wlen promptly as SAE rises
xp_wlen wlen wlen_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four predecoder inputs, the replica and wire, 105 fF in 40 ps
xn_wlen wlen wlen_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turn-off edge, 105 fF in 60 ps

* write enable
xn_wen_clki wen_b clki wen_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3-stack into the 9 um output inverter
xn_wen_ce wen_n1 ce_latched wen_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xn_wen_we wen_n2 we_latched vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xp_wen_clki wen_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-off edge, not critical
xp_wen_ce wen_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the clki pfet
xp_wen_we wen_b we_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the clki pfet
xp_wen wen wen_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight write drivers and 17 fF of wire, 50 fF in 50 ps
xn_wen wen wen_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet

* column-select enable
xn_csen_clki csen_b clki csen_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2-stack into the 6 um output inverter
xn_csen_ce csen_n1 ce_latched vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xp_csen_clki csen_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-off edge, not critical
xp_csen_ce csen_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the clki pfet
xp_csen csen csen_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four column NAND3s, the replica and 17 fF of wire
xn_csen csen csen_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet

* read strobe
xn_read_clki read_b clki read_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load, the chain sets the timing
xn_read_ce read_n1 ce_latched read_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the stack top
xn_read_we read_n2 we_latched_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the stack top
xp_read_clki read_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends SAE at the falling clock
xp_read_ce read_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the clki pfet
xp_read_we read_b we_latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the clki pfet
xp_read read read_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the strobe NAND and the first chain stage, 14 fF
xn_read read read_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends SAE, so as strong as the pfet

* Strobe setting: one line a stage, and the last stage drives read_late.
xstrobe1 read strobe1 vdd vss hacsa_strobe_stage
xstrobe2 strobe1 strobe2 vdd vss hacsa_strobe_stage
xstrobe3 strobe2 read_late vdd vss hacsa_strobe_stage

xn_strobe_late strobe_b read_late strobe_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2-stack into 25 fF of gates
xn_strobe_read strobe_n read vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the stack top
xp_strobe_late strobe_b read_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds strobe_b in the chain's reset
xp_strobe_read strobe_b read vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends SAE at the falling clock, 30 fF in 50 ps
xp_sae sae strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight sense amplifiers and 17 fF of wire, 65 fF in 40 ps
xn_sae sae strobe_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet

* word-line replica
* A copy of one 2-4 line and one word-line driver with 25% more load than the real ones,
* so pchb falls only after every word line is down.
xn_replica_wlen replica_line_b wlen replica_n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the 2-4 predecoder stack
xn_replica_stack1 replica_n1 vdd replica_n2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the 2-4 predecoder stack
xn_replica_stack2 replica_n2 vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the 2-4 predecoder stack
xp_replica_wlen replica_line_b wlen vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as the 2-4 predecoder
xc_replica_line vdd replica_line_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet gate load like the NOR pfets, seven NOR inputs and 12 fF of wire, plus 25%
xp_replica_nor_q replica_nor_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the driver NOR, 3-8 input held selected
xp_replica_nor_p replica_select replica_line_b replica_nor_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the driver NOR
xn_replica_nor replica_select replica_line_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the driver NOR
xp_replica_mid replica_select_b replica_select vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the driver buffer
xn_replica_mid replica_select_b replica_select vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as the driver buffer
xp_replica_out replica_wl replica_select_b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as the driver output
xn_replica_out replica_wl replica_select_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the driver output
xc_replica_wl vss replica_wl vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ nfet gate load like the access gates, 120 fF, a word line plus 25%

* bitline precharge, pchb = CLK1 | replica_wl
xp_replica_wl_b replica_wl_b replica_wl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NAND input, 13 fF
xn_replica_wl_b replica_wl_b replica_wl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
xp_pchb_clock pchb clk1b_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ precharge off, 113 fF in 60 ps, well before any word line
xp_pchb_replica pchb replica_wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds pchb high after CLK1 falls
xn_pchb_replica pchb replica_wl_b pchb_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ precharge on, a 2-stack into 113 fF in 80 ps
xn_pchb_clock pchb_n clk1b_precharge vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the stack top

* column-select replica
xn_replica_csen replica_csb csen replica_m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the column decoder stack
xn_replica_cs1 replica_m1 vdd replica_m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the column decoder stack
xn_replica_cs2 replica_m2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the column decoder stack
xp_replica_csen replica_csb csen vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the column decoder
xc_replica_csb vss replica_csb vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, a select line plus 50%, so the replica never opens first
xp_replica_cs replica_cs replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the column decoder output
xn_replica_cs replica_cs replica_csb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the column decoder output
xc_replica_cs vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF, a select line plus 50%, so the replica never opens first

* data-line precharge, dpchb = CLK1 | replica_cs
xp_replica_cs_b replica_cs_b replica_cs vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one NAND input, 7 fF
xn_replica_cs_b replica_cs_b replica_cs vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the pfet
xp_dpchb_clock dpchb clk1b_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ precharge off, 57 fF in 50 ps, before the switch closes
xp_dpchb_replica dpchb replica_cs_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ only holds dpchb high after CLK1 falls
xn_dpchb_replica dpchb replica_cs_b dpchb_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ precharge on, a 2-stack into 57 fF in 80 ps
xn_dpchb_clock dpchb_n clk1b_precharge vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the stack top
.ends hacsa_control
