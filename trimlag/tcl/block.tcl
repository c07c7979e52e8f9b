# trim-lag block place & route (plain OpenROAD, no ORFS).
# Run by trimlag/block.py as:  openroad -no_init -exit block.tcl
# with the variables below set in params.tcl beside this run (env TL_PARAMS).
#   tech_lef site_lef cells_lef lib verilog sdc top tracks out_dir
#   site tap_cell fill_cell tap_distance util core_margin threads
#   rail_width ring_width ring_spacing ring_offset strap_width strap_pitch
source $::env(TL_PARAMS)

proc step {name} {
    puts "TL-STEP $name [clock milliseconds]"
}

set_thread_count $threads
step read
read_lef $tech_lef
read_lef $site_lef
read_lef $cells_lef
read_liberty $lib
read_verilog $verilog
link_design $top
read_sdc $sdc

step floorplan
initialize_floorplan -site $site -utilization $util -aspect_ratio 1 \
    -core_space $core_margin
source $tracks

# Taps: tapcell places them in a checkerboard, each row's taps 2*distance
# apart, so distance = tap_distance/2 keeps every row under tap_distance.
step tapcell
tapcell -distance [expr {$tap_distance / 2.0}] -tapcell_master $tap_cell

step pdn
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal2 Metal3}
add_pdn_ring -grid core -layers {Metal2 Metal3} -widths $ring_width \
    -spacings $ring_spacing -core_offsets $ring_offset -add_connect
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins \
    -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal2 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 2.0}] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

step place
set_routing_layers -signal Metal2-Metal4
global_placement -density [expr {$util / 100.0 + 0.1}] -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
global_placement -density [expr {$util / 100.0 + 0.1}]
detailed_placement
optimize_mirroring
filler_placement $fill_cell
check_placement -verbose

step groute
global_route
step droute
detailed_route -output_drc $out_dir/droute_drc.rpt -verbose 0

step write
# wire RC from the kit tech LEF layer values, on the global-route topology
set_wire_rc -signal -layers {Metal2 Metal3}
estimate_parasitics -global_routing -spef_file $out_dir/block.spef
write_def $out_dir/block.def
write_verilog -remove_cells [list $tap_cell $fill_cell] $out_dir/block_routed.v
write_verilog -include_pwr_gnd $out_dir/block_routed_pwr.v
set core [ord::get_core_area]
set die [ord::get_die_area]
puts "TL-DIE $die"
puts "TL-CORE $core"
step done
