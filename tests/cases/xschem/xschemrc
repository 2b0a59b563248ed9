# ==============================================================================
# xschemrc
# Kit libraries and the amplifier symbol for the testbench
# ==============================================================================

# kit setup
# The kit's xschemrc sources its DRC and menu files from PDK, so PDK is set to
# this kit to avoid another kit's value in the shell.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project library, after the kit's
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. .. xschem]]
