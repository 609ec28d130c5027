# TYPICAL POWER
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(TYPICAL_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# Redefining CLK keeps the constraints that refer to it. Default input activity
# is a density per clock period, so every dynamic term follows the clock.
create_clock -name CLK -period $::env(PERIOD_NS) [get_ports CLK]
set_propagated_clock [all_clocks]
report_power -digits 4 > $::env(POWER_REPORT)
