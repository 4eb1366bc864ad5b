* Hacsa input latch, transparent while lclk is low
.subckt hacsa_latch d lclk lclkb q qb vdd vss

* clocked input inverter, on while lclk is low
xp_in_d in_p d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, 1.5x the nfets for the weaker pfet
xp_in_clk stored_b lclk in_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its stack partner
xn_in_clk stored_b lclkb in_n vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ doubled with the output buffers: the output settles 0.34 ns after the pin at ss, -40 C
xn_in_d in_n d vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ same as its stack partner

* storage inverter
xp_store stored stored_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives only the 4.5 um qb buffer and the keeper
xn_store stored stored_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half the pfet

* keeper, on while lclk is high
xp_keep_d keep_p stored vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node
xp_keep_clk stored_b lclkb keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the lclkb load small
xn_keep_clk stored_b lclk keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the lclk load small
xn_keep_d keep_n stored vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds the node

* output buffers
xp_q q stored_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 fF of wire and up to four 3 um NAND3 inputs, 40 fF
xn_q q stored_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet for equal edges
xp_qb qb stored vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same load as q
xn_qb qb stored vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet for equal edges
.ends hacsa_latch
