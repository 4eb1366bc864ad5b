* Hacsa control: clocks, enables, precharge timing and the read strobe

.subckt hacsa_strobe_stage in out vdd vss
xp_first mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel, about 45 ps an inverter
xn_first mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, half the pfet width
xp_second out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.22 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first inverter
xn_second out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the first inverter
.ends hacsa_strobe_stage

.subckt hacsa_control clk ce we lclk lclkb wlen wlon wen sae csen pchb dpchb vdd vss

* clock buffer
* CLK1 is made by two first inverters, one for the latch clock and one for the precharge
* clocks, so neither load slows the other's edge. clki has a branch of its own as well.
xp_clk1b_latch clk1b_latch clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ opening edge, not critical
xn_clk1b_latch clk1b_latch clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closing edge, 17 fF in 60 ps
xp_clk1b_precharge clk1b_precharge clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge-on edge, 28 fF in 120 ps
xn_clk1b_precharge clk1b_precharge clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ precharge-off edge, 28 fF in 60 ps
xp_clkib clkib clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 9 um clki inverter
xn_clkib clkib clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising-clock edge, 11 fF in 60 ps
xp_clki clki clkib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ five gate inputs, 31 fF, in 80 ps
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
xp_bit_wen bit_p wen vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, opens the latches 0.2 ns after SAE falls
xp_bit_sae bit_quiet sae bit_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its stack partner
xn_bit_wen bit_quiet wen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one NAND input, light load
xn_bit_sae bit_quiet sae vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the wen nfet
xp_lclk_clk lclk clk1b_latch vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ closes 17 latches, 55 fF, in 100 ps
xp_lclk_row lclk row_quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds lclk after CLK1 falls, not timed
xp_lclk_bit lclk bit_quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds lclk after CLK1 falls, not timed
xn_lclk_bit lclk bit_quiet lclk_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opening edge, a 3-stack into 55 fF in 160 ps
xn_lclk_row lclk_a row_quiet lclk_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stack top
xn_lclk_clk lclk_b clk1b_latch vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the stack top
xp_lclkb lclkb lclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opening edge, 40 fF in 0.28 ns, not timed
xn_lclkb lclkb lclk vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ closing edge, 40 fF in 60 ps

* word-line enable
xn_wlen_clki wlen_b clki wlen_n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3-stack into the 42 fF output inverter
xn_wlen_ce wlen_n1 ce_latched wlen_n2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the stack top
xn_wlen_strobe wlen_n2 strobe_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the stack top
xp_wlen_clki wlen_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starts the word-line turn-off, 40 fF in 60 ps
xp_wlen_ce wlen_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ never switches in the high phase
xp_wlen_strobe wlen_b strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts wlen promptly as SAE rises
xp_wlen wlen wlen_b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ four predecoder inputs, the replica and wire, 105 fF in 75 ps, which sets the start of the read window against the cut
xn_wlen wlen wlen_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turn-off edge, 105 fF in 110 ps

* write enable
xn_wen_clki wen_b clki wen_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3-stack into the 9 um output inverter
xn_wen_ce wen_n1 ce_latched wen_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xn_wen_we wen_n2 we_latched vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xp_wen_clki wen_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-off edge, not critical
xp_wen_ce wen_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the clki pfet
xp_wen_we wen_b we_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the clki pfet
xp_wen wen wen_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable gates of eight write drivers and their wire, 210 fF, up in 0.46 ns
xn_wen wen wen_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the pfet

* column-select enable
xn_csen_clki csen_b clki csen_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2-stack into the 6 um output inverter
xn_csen_ce csen_n1 ce_latched vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xp_csen_clki csen_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-off edge, not critical
xp_csen_ce csen_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the clki pfet
* csen = NOR(csen_b, wlon_b): the fixed read cut opens the column switch.
xp_csen_b csen_p csen_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stacked pair into four column NAND3s, the replica and 17 fF of wire, 50 fF in 150 ps
xp_csen_cut csen wlon_b csen_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as its stack partner
xn_csen_b csen csen_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end of the high phase, not timed
xn_csen_cut csen wlon_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ read cut, 50 fF down in 45 ps

* read strobe
xn_read_clki read_b clki read_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3-stack, starts the chain 40 ps after clki
xn_read_ce read_n1 ce_latched read_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xn_read_we read_n2 we_latched_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the stack top
xp_read_clki read_b clki vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ ends SAE at the falling clock
xp_read_ce read_b ce_latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the clki pfet
xp_read_we read_b we_latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the clki pfet
xp_read read read_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the strobe NAND and the first chain stage, 14 fF; 2/0.15 carried the largest mismatch weight of the window
xn_read read read_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends SAE, so as strong as the pfet

* Strobe setting: one line a stage. The read cut is taken from the chain's input, and the two
* stages hold SAE back until the word line and the column switch are off.
xstrobe1 read strobe1 vdd vss hacsa_strobe_stage
xstrobe2 strobe1 read_late vdd vss hacsa_strobe_stage
xc_strobe_trim vss strobe1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 fF of gate, holds SAE at least 30 ps behind the switch cut at every corner

* read cut: cut = read, wlon = NOR(cut, tracking_trip)
xp_cut_b cut_b read vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 13 um cut inverter in 25 ps
xn_cut_b cut_b read vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long for matching, 7.6 mV of threshold sigma against 20 mV at 1/0.15, and it sets the fixed cut 10 ps later
xp_cut cut cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the 42 um wlon driver and its 5 um copy, 65 fF in 110 ps
xn_cut cut cut_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ end of the cut, not timed
xp_wlon wlon_p cut vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ back up in the low phase, not timed
xp_wlon_tracking wlon tracking_trip wlon_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as its stack partner
xn_wlon wlon cut vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 33 driver NANDs and 22 fF of wire, about 330 fF, down in 45 ps
xn_wlon_tracking wlon tracking_trip vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ the replica's cut; 24 um left 708 mV of half-selected swing at ff, -40 C, 36 um 664 mV

* replica column, raised in reads only
* tracking_wl = NOR(not clk, ce_latched_b, we_latched) rises with clki, well ahead of the word line,
* so the replica's own fall is most of the time to its trip and the gates' share is small.
xp_tracking_clock_b tracking_clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ end of the read, not timed
xn_tracking_clock_b tracking_clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a branch of its own, so clki keeps its edge, 7 fF in 60 ps
xp_tracking_ce tracking_p1 ce_latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3-stack, never switches in the high phase
xp_tracking_read tracking_p2 we_latched tracking_p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3-stack, never switches in the high phase
xp_tracking_clock tracking_wl tracking_clock_b tracking_p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four access gates and the short replica word line, about 10 fF in 90 ps
xn_tracking_ce tracking_wl ce_latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds it down in idle cycles
xn_tracking_read tracking_wl we_latched vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds it down in writes
xn_tracking_clock tracking_wl tracking_clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ end of the read at the falling clock, not timed
xtracking_column tracking_wl tracking_bl pchb vdd vss hacsa_replica_column
* trip = not tracking_bl, through three inverters: a small one on the bitline, skewed to trip
* early, then two that drive the 48 um of wlon gates.
xp_tracking_sense tracking_sense tracking_bl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times the nfet, so it trips as soon as the pfet turns on, 6 fF on the bitline
xn_tracking_sense tracking_sense tracking_bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output low while the bitline is precharged
xp_tracking_trip_b tracking_trip_b tracking_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ end of the read, not timed
xn_tracking_trip_b tracking_trip_b tracking_sense vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ the 28 um trip inverter and wire, about 35 fF
xp_tracking_trip tracking_trip tracking_trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 um of wlon gates and wire, about 65 fF
xn_tracking_trip tracking_trip tracking_trip_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ end of the read, not timed

* The switch keeps the fixed cut. An eighth-scale copy of the wlon driver, loaded like wlon, gives
* csen the fixed cut's timing, since wlon itself may now fall early.
xp_fixed_wlon fixed_wlon cut vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ an eighth of the wlon driver
xn_fixed_wlon fixed_wlon cut vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ an eighth of the wlon driver
xc_fixed_wlon_n vss fixed_wlon vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with the pfet load and the wlon_b inverter, an eighth of wlon's load
xc_fixed_wlon_p vdd fixed_wlon vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the nfet load
xp_wlon_b wlon_b fixed_wlon vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the csen NOR's cut input, 25 fF in 55 ps
xn_wlon_b wlon_b fixed_wlon vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end of the cut, not timed

xn_strobe_late strobe_b read_late strobe_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2-stack into the 24 um SAE driver
xn_strobe_read strobe_n read vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the stack top
xp_strobe_late strobe_b read_late vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds strobe_b in the chain's reset
xp_strobe_read strobe_b read vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ends SAE at the falling clock, 40 fF in 125 ps
xp_sae sae strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight drawn sense amplifiers and their wire, about 340 fF (300 ps at tt before the equalisers added 60 fF)
xn_sae sae strobe_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the pfet

* word-line replica
* One 2-4 line and one word-line driver at half scale, every device and load halved, with 25%
* more load than the real ones, so pchb falls only after every word line is down. It runs in writes
* only, since a read's word line is cut long before the clock falls. At quarter scale its start-up
* from the benches' initial state was too slow to let pchb settle low within 100 ps at ss, cold.
xn_replica_wlen replica_line_b wlen replica_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the 2-4 predecoder stack
xn_replica_write replica_n1 we_latched replica_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the 2-4 predecoder stack
xn_replica_stack replica_n2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the 2-4 predecoder stack
xp_replica_wlen replica_line_b wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half the 2-4 predecoder
xp_replica_write replica_line_b we_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half an address pfet, holds the line high in reads
xc_replica_line vdd replica_line_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet gate load like the NOR pfets, seven NOR inputs and 12 fF of wire, plus 25%, halved
xp_replica_nor_q replica_nor_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the driver NOR, 3-8 input held selected
xp_replica_nor_p replica_select replica_line_b replica_nor_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the driver NOR
xn_replica_nor replica_select replica_line_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the driver NOR
xp_replica_mid replica_select_b replica_select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the driver NAND
xp_replica_cut replica_select_b wlon vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the driver NAND
xn_replica_mid replica_select_b replica_select replica_mid_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the driver NAND
xn_replica_cut replica_mid_n wlon vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the driver NAND
xp_replica_out replica_wl replica_select_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the driver output
xn_replica_out replica_wl replica_select_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the driver output
xc_replica_wl vss replica_wl vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ nfet gate load like the access gates, 60 fF, half a word line plus 25%

* bitline precharge, pchb = CLK1 | replica_wl
xp_replica_wl_b replica_wl_b replica_wl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NAND input, 11 fF
xn_replica_wl_b replica_wl_b replica_wl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
xp_pchb_clock pchb clk1b_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ precharge off, 150 fF in 190 ps, well before any word line
xp_pchb_replica pchb replica_wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only holds pchb high after CLK1 falls
xn_pchb_replica pchb replica_wl_b pchb_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ precharge on, a 2-stack into 150 fF in 170 ps
xn_pchb_clock pchb_n clk1b_precharge vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the stack top

* column-select replica
* One column of the decoder at quarter scale, each select line loaded by 6 switch gates (a quarter
* of the 16 real ones and 8 more for the 17 fF of wire) and driven by output devices a twelfth of
* the decoder's, so the replica never opens before the switch. It runs in writes only. In a read
* dpchb waits for SAE, which falls long after the switch has opened.
xn_replica_csen replica_sel_b csen replica_m1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter of the column decoder stack
xn_replica_cs_write replica_m1 we_latched replica_m2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter of the column decoder stack
xn_replica_cs_stack replica_m2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter of the column decoder stack
xp_replica_csen replica_sel_b csen vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the column decoder
xp_replica_a1 replica_sel_b we_latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ address pfet, holds the replica off in reads
xp_replica_a0 replica_sel_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain load of an address pfet, held off
xp_replica_cs_out replica_cs replica_sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the column decoder
xn_replica_cs_out replica_cs replica_sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a twelfth of the decoder's, so the replica falls last
xp_replica_mid_cs replica_sel replica_sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter of the column decoder
xn_replica_mid_cs replica_sel replica_sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter of the column decoder
xp_replica_csb_out replica_csb replica_sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a twelfth of the decoder's, so the replica rises last
xn_replica_csb_out replica_csb replica_sel vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ quarter of the column decoder
xc_replica_cs0 vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a switch nfet's gate
xc_replica_cs1 vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a switch nfet's gate
xc_replica_cs2 vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a switch nfet's gate
xc_replica_cs3 vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a switch nfet's gate
xc_replica_cs4 vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a switch nfet's gate
xc_replica_cs5 vss replica_cs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a switch nfet's gate
xc_replica_csb0 vdd replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a switch pfet's gate
xc_replica_csb1 vdd replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a switch pfet's gate
xc_replica_csb2 vdd replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a switch pfet's gate
xc_replica_csb3 vdd replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a switch pfet's gate
xc_replica_csb4 vdd replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a switch pfet's gate
xc_replica_csb5 vdd replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a switch pfet's gate

* data-line precharge, dpchb = CLK1 | replica_cs | not replica_csb | sae
* The amplifier's reset lifts its inputs through their gates. The data lines are precharged only
* once SAE is down, so that lift starts from the read level and not from VDD. sae joins replica_cs
* in a NOR ahead of the dpchb stack.
xp_dpchb_cs dpchb_cs_p replica_cs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair into one NAND input, 6 fF
xp_dpchb_sae replica_cs_b sae dpchb_cs_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sae is the late input in reads, so it sits at the output
xn_dpchb_cs replica_cs_b replica_cs vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ precharge off, not timed
xn_dpchb_sae replica_cs_b sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ against the 2-stack pfets the NOR rises only once SAE is well down
xp_dpchb_clock dpchb clk1b_precharge vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ precharge off, 70 fF in 0.21 ns, before the switch closes
xp_dpchb_replica dpchb replica_cs_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ only holds dpchb high after CLK1 falls
xp_dpchb_replica_b dpchb replica_csb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ only holds dpchb high after CLK1 falls
xn_dpchb_replica_b dpchb replica_csb dpchb_n1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ precharge on, a 3-stack into 70 fF in 0.21 ns
xn_dpchb_replica dpchb_n1 replica_cs_b dpchb_n2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as the stack top
xn_dpchb_clock dpchb_n2 clk1b_precharge vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as the stack top
.ends hacsa_control
