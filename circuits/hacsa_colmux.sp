* Hacsa 4:1 column switch onto the data lines

.subckt hacsa_colmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0b cs1b cs2b cs3b dl dlb vdd vss
* column 0
xpass_n_bl0 bl0 cs0 dl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_bl0 bl0 cs0b dl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag
xpass_n_blb0 blb0 cs0 dlb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_blb0 blb0 cs0b dlb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag

* column 1
xpass_n_bl1 bl1 cs1 dl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_bl1 bl1 cs1b dl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag
xpass_n_blb1 blb1 cs1 dlb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_blb1 blb1 cs1b dlb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag

* column 2
xpass_n_bl2 bl2 cs2 dl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_bl2 bl2 cs2b dl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag
xpass_n_blb2 blb2 cs2 dlb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_blb2 blb2 cs2b dlb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag

* column 3
xpass_n_bl3 bl3 cs3 dl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_bl3 bl3 cs3b dl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag
xpass_n_blb3 blb3 cs3 dlb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the write, 3 um wrote no faster at tt
xpass_p_blb3 blb3 cs3b dlb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ passes the read split near VDD with little lag
.ends hacsa_colmux
