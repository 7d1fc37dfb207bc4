# Statistical path through the isolation buffer

set recipe_folder [file dirname [file normalize [info script]]]
set repository [file dirname $recipe_folder]

# Read a setting from the environment
proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

# Name the libraries and the stimulus
if {[info exists ::env(PDK_ROOT)]} {
  set kit_default $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
} else {
  set kit_default ""
}
set kit_liberty [setting ETCH_KIT_LIBERTY $kit_default]
set written_pattern [setting ETCH_WRITTEN_LIBERTY $repository/build/lib/tt/*.lib]
set liberty_order [setting ETCH_LIBERTY_ORDER written_last]
set input_slew [setting ETCH_INPUT_SLEW 0.1]
set output_load [setting ETCH_OUTPUT_LOAD 0.01]

# Refuse what cannot be read
if {$kit_liberty eq ""} {
  error "set PDK_ROOT or ETCH_KIT_LIBERTY to find the kit's Liberty"
}
if {![file readable $kit_liberty]} {
  error "kit Liberty $kit_liberty cannot be read"
}
set written_liberty [lsort [glob -nocomplain -- $written_pattern]]
if {[llength $written_liberty] == 0} {
  error "no written Liberty matches $written_pattern; run etch-sigma liberty first"
}
switch -- $liberty_order {
  written_last { set libraries [concat [list $kit_liberty] $written_liberty] }
  kit_last { set libraries [concat $written_liberty [list $kit_liberty]] }
  default { error "ETCH_LIBERTY_ORDER must be written_last or kit_last, not $liberty_order" }
}

# Switch to normal POCV before anything is timed
set sta_pocv_mode normal
set sta_pocv_quantile 3
puts "statistical_path: pocv mode $sta_pocv_mode, quantile $sta_pocv_quantile"

# Read the libraries
# A cell read again replaces the earlier one for timing, so the kit goes first. Read last, the kit's
# tables (which hold no sigma) would time the isolation buffer and every sigma would read zero.
foreach library $libraries {
  puts "statistical_path: read_liberty $library"
  read_liberty $library
}
report_units

# Link the design
read_verilog $recipe_folder/iso_path.v
link_design iso_path

# Drive the path
# Port A drives iso/A with no cell between them, so the input transition is the slew of the timed arc
# and no table of the kit is used. SLEEP is tied low in the netlist. Held low by set_case_analysis on
# an input port instead, the SLEEP to X arc still sets the slew at X, which then no longer matches the
# A to X tables.
set_input_transition $input_slew [get_ports A]
set_load $output_load [get_ports X]
puts "statistical_path: order $liberty_order, input slew $input_slew ns, output load $output_load pF"

# Report the latest and earliest path
report_checks -unconstrained -path_delay min_max -fields {slew cap variation input_pin} -digits 6
