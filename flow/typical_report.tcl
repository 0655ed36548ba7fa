# Cells, area and power of the routed logic at the typical corner
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(HUSHSPUR_RESULTS)

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $::env(HUSHSPUR_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_cell_usage
report_design_area
report_power -digits 6
