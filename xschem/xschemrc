# Project xschem setup

# Load the PDK's xschem setup first
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "error: PDK_ROOT is not set"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project's own cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Open no waveform-viewer port, so netlisting runs stay self-contained
set bespice_listen_port {}
