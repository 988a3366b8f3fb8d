add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid core -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 1.64 -pitch 19.68 -offset 4.92
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
