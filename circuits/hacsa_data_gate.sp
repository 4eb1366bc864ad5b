* Hacsa data gate: the write driver's data, held low outside a write

* The data latches are open through the low phase, and an input that settles at the setup limit
* switched the write driver's stack nodes under its off enable devices, which kicked DL by about
* 13 mV just before the read's precharge ended (design notes, failure 60). Behind this gate the
* driver's data inputs move only while WEN is high: d = di and wen, db = dib and wen.
.subckt hacsa_data_gate di dib wen d db vdd vss
xp_d_di d_b di vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2 into one 2/1 inverter, 4 fF; di moves only in the low phase
xp_d_wen d_b wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ end of the write, not timed
xn_d_wen d_b wen d_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-stack, WEN is the late input, so it sits at the output; 16 of these add about 20 fF to WEN
xn_d_di d_n di vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its stack partner
xp_d d d_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the driver's 2 um pull pfet and 6 um sink gates, about 14 fF
xn_d d d_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ end of the write, not timed

xp_db_dib db_b dib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the d side
xp_db_wen db_b wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the d side
xn_db_wen db_b wen db_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the d side
xn_db_dib db_n dib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the d side
xp_db db db_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the d side
xn_db db db_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the d side
.ends hacsa_data_gate
