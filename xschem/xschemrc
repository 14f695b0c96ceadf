source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set project_dir [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$project_dir/xschem
source $project_dir/tcl/rfmos.tcl
source $project_dir/tcl/rf_devices.tcl
