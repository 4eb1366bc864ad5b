# Routed timing at one corner, as the flow left it

foreach lib $::env(HACSA_LIBS) {
  read_liberty $lib
}
read_db $::env(HACSA_RESULTS)/6_final.odb

# The SDC is read before the SPEF, which must come after its set_load.
set ::clock_tree_built 1
read_sdc $::env(HACSA_SDC)
read_spef $::env(HACSA_RESULTS)/6_final.spef

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
