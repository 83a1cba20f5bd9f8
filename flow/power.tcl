# Power of the routed logic at typical, at the reference and divider rates

set platform /opt/orfs/flow/platforms/ihp-sg13g2
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Clocks at the rates in use
# The divider runs at about 156 MHz in lock (3.2 GHz over a mean ratio of 20.5),
# not at the 4.0 ns that timing takes for the counts.
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]
create_clock -name clk_div -period 6.4 [get_ports clk_div]
create_clock -name ref_late -period 8.0 [get_ports ref_late]
create_clock -name div_late -period 6.4 [get_ports div_late]
set_propagated_clock [all_clocks]

set power_report [file join $::env(FLOW_REPORTS) 7_power.rpt]
report_power -digits 6 > $power_report
puts "Wrote $power_report"
