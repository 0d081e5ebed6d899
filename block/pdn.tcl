# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# GRID
# The rails run on Metal1 and rise to TopMetal1 straps, which are the block's
# supply pins. The kit's grid stops with PDN-0185 on a core 37.8 um tall, since
# its TopMetal2 straps take 40 um past a 13.6 um offset. The straps stand over
# the drivers and past the slices, where no code pin reaches a rail on
# Metal2, so the via stacks miss the slice tracks.
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {22.08} -offset {38.4} -starts_with POWER
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
