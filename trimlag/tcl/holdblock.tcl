# trim-lag hold block: the steps trimlag/tcl/block.tcl leaves to its hooks.
# trimlag/holdblock.py sets, beside block.tcl's variables (params.tcl):
#   hooks (this file), after_place hold_repair, parasitics hold_rcx,
#   repair (1: repair_timing -hold; 0: the step left out), dont_use (a list, may be empty),
#   rcx (a dict: scene -> the kit OpenRCX rules file of its RC set)
# Everything the flow reads back is printed between TL- markers.

# worst hold (min) and setup (max) slack of every scene on the current parasitics
proc hold_slacks {tag} {
    foreach scene [dict keys $::libs] {
        foreach {kind delay} {hold min setup max} {
            puts "TL-SLACK-BEGIN $tag $scene $kind"
            report_checks -path_delay $delay -scenes $scene -group_path_count 1000 \
                -endpoint_path_count 1 -format end -digits 4
            puts "TL-SLACK-END"
        }
    }
}

# after detailed placement: the placement estimate, the hold repair (unless left out) with
# the buffers the run allows, then the inserted cells legalised
proc hold_repair {} {
    global out_dir repair dont_use
    write_verilog $out_dir/pre_repair.v
    if {[llength $dont_use]} {
        set_dont_use $dont_use
    }
    estimate_parasitics -placement
    hold_slacks placed
    if {$repair} {
        report_buffers
        repair_timing -hold -verbose
        detailed_placement
        check_placement
        estimate_parasitics -placement
        hold_slacks repaired
    }
}

# after routing: OpenRCX once a scene with the kit rules of the scene's RC set, one SPEF a scene
proc hold_rcx {} {
    global out_dir rcx
    define_process_corner -ext_model_index 0 X
    dict for {scene rules} $rcx {
        puts "TL-RCX $scene $rules $out_dir/block_$scene.spef"
        extract_parasitics -ext_model_file $rules
        write_spef $out_dir/block_$scene.spef
    }
}
