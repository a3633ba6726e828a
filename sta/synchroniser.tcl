# Synchroniser timed on the written library

# Read a setting from the environment, or its default
proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        puts stderr "synchroniser.tcl: $name is not set"
        exit 1
    }
    return $default
}

# Read a Liberty file and return the name of the library it added
proc read_library {name path} {
    set known {}
    foreach library [get_libs -quiet *] {
        lappend known [get_name $library]
    }
    read_liberty $path
    foreach library [get_libs -quiet *] {
        if {[lsearch -exact $known [get_name $library]] < 0} {
            return [get_name $library]
        }
    }
    puts stderr "synchroniser.tcl: $name = $path adds no library that was not read before"
    exit 1
}

# Take the inputs
set here [file dirname [file normalize [info script]]]
set kit_liberty [setting KIT_LIBERTY]
set overt_liberty [setting OVERT_LIBERTY]
set netlist [setting NETLIST $here/synchroniser.v]

# The default is a point of the written sky130 slew index, in ns, so that OpenSTA reads clock-to-Q off the
# table without interpolating in slew.
set clock_slew [setting CLOCK_SLEW 0.0531329]

# Check the inputs
foreach {name path} [list KIT_LIBERTY $kit_liberty OVERT_LIBERTY $overt_liberty NETLIST $netlist] {
    if {![file isfile $path] || ![file readable $path]} {
        puts stderr "synchroniser.tcl: $name = $path is not a readable file"
        exit 1
    }
}
if {![string is double -strict $clock_slew] || $clock_slew <= 0} {
    puts stderr "synchroniser.tcl: CLOCK_SLEW = $clock_slew is not a positive number"
    exit 1
}

# Read the kit's library first and OVERT's last, because OpenSTA times a cell with the tables of the
# library read last that holds it.
set kit_library [read_library KIT_LIBERTY $kit_liberty]
set overt_library [read_library OVERT_LIBERTY $overt_liberty]

# Link the synchroniser
read_verilog $netlist
link_design synchroniser
set flop [get_property [get_cells first] ref_name]
if {[get_lib_cells -quiet $overt_library/$flop] eq ""} {
    puts stderr "synchroniser.tcl: OVERT_LIBERTY = $overt_liberty holds no $flop"
    exit 1
}
puts "$flop is timed from $overt_library, read after $kit_library"

# Constrain the clock and the asynchronous input
# The clock is propagated because OpenSTA gives an ideal clock zero slew at the flip-flops, whatever
# the input transition of its port.
create_clock -name clk -period 10 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition $clock_slew [get_ports clk]
set_false_path -from [get_ports async_in]

# Report the first flop's clock-to-Q
report_checks -from [get_pins first/CLK] -to [get_pins second/D] -fields {slew cap input_pins} -digits 6
report_dcalc -from [get_pins first/CLK] -to [get_pins first/Q] -digits 6
