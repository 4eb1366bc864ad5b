* Hacsa 6T bit cell, pull-down of q weakened to 0.6 um for the SNM test
.subckt hacsa_cell bl blb wl vdd vss

* access devices
xaccess_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs
xdown_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xdown_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-ups
xup_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hacsa_cell
