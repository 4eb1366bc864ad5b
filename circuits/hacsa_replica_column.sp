* Hacsa replica column, which ends a read's word line where the cells are strong

* The project's cell with qb strapped to VDD, so it always reads 0 onto bl through the same access
* device and pull-down as a real cell. The cell has no storage-node port, so its devices are
* repeated here and must follow any change to hacsa_cell.
.subckt hacsa_replica_cell bl wl vdd vss
xaccess_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the cell's
xaccess_qb vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the cell's, loads the replica word line alike
xdown_q q vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cell's, gate on the strapped qb
xdown_qb vdd q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the cell's, loads q alike
xup_q q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell's, held off
xup_qb vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the cell's, loads q alike
.ends hacsa_replica_cell

.subckt hacsa_replica_column wl bl pchb vdd vss

* replica cells at the far end, like the far row
xcell0 bl_far wl vdd vss hacsa_replica_cell
xcell1 bl_far wl vdd vss hacsa_replica_cell

* array load and bitline wire
* The unselected cells hold 1 on this side, so their leakage never helps the trip.
xload bl_far vdd vss hacsa_bitline_load
cwire_far bl_far vss 6.1f
rwire bl_far bl 54.7
cwire_near bl vss 6.1f

* periphery end: the bitline precharge, an open column switch and the periphery's wire
xprecharge bl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a bitline's pull-up
xequalise bl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as a bitline's equaliser, whose partner is VDD here
xswitch_n vdd vss bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the switch nfet's junction, held off
xswitch_p vdd vdd bl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the switch pfet's junction, held off
cwire_periphery bl vss 7f
.ends hacsa_replica_column
