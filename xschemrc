# ----------------------------------------------------------------------------
# xschemrc    the kit's xschem set-up, with the project's cells
# ----------------------------------------------------------------------------

# The kit's file builds its paths from PDK, which may name another kit here,
# and its netlist folder from PWD, which a shell started without an
# environment does not export.
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PWD)]} {
    set ::env(PWD) [pwd]
}
set ::env(XSCHEM_USER_LIBRARY_PATH) [file join [file dirname [file normalize [info script]]] cells]
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
