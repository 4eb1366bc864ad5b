* Hacsa word-line driver, wl = NOR(pb, qb) while wlon is high
.subckt hacsa_wl_driver pb qb wlon wl vdd vss

* select NOR
xp_qb nor_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, raises the mid gate in 90 ps
xp_pb select pb nor_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb is the late input, so it sits at the output
xn_pb select pb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ turn-off edge only, kept small for the 2-4 line load
xn_qb select qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the pb nfet

* cut gate, select_b = NAND(select, wlon)
* A NOR big enough for the word line would hang eight 28 um pfets on every 2-4 line, so a small
* NOR drives a NAND and an inverter. The NAND's second input is the read cut, which drops the
* word line at the strobe without waiting for the predecoders.
xp_mid select_b select vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end of a write, about 0.2 ns
xp_cut select_b wlon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ read cut, 25 fF of output gates up in 110 ps
xn_mid select_b select mid_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2-stack pulls the output gate down in 60 ps, select is the late input
xn_cut mid_n wlon vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its stack partner

* output
xp_out wl select_b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 32 cells' access gates and the wire, 55 fF, in 70 ps
xn_out wl select_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ far end below VDD/10 about 0.15 ns after WLON falls
.ends hacsa_wl_driver
