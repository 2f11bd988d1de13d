# Bowlog lowpass

# Kit setup
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) sky130A
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Own symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
