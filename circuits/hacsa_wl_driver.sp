* Hacsa word-line driver, wl = NOR(pb, qb)
.subckt hacsa_wl_driver pb qb wl vdd vss

* select NOR
xp_qb nor_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stacked pair, raises the mid inverter gate in 45 ps
xp_pb select pb nor_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb is the late input, so it sits at the output
xn_pb select pb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ turn-off edge only, kept small for the 2-4 line load
xn_qb select qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the pb nfet

* buffer
* A NOR big enough for the word line would hang eight 28 um pfets on every 2-4 line,
* so a small NOR drives two inverters instead.
xp_mid select_b select vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the output pfet off in about 0.1 ns
xn_mid select_b select vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ pulls the 26 fF output gate down in 35 ps
xp_out wl select_b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 32 cells' access gates, 17 fF and 77 ohm of wire in 50 ps
xn_out wl select_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drops the word line in 0.1 ns
.ends hacsa_wl_driver
