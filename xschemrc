# ---------------------------------------------------------------------------
# xschemrc  symbol paths of the lombias schematics
# ---------------------------------------------------------------------------

# Kit
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set PDK_ROOT $env(PDK_ROOT)
} else {
    set PDK_ROOT /opt/pdk
}

# Symbol folders, set whole so that nothing under HOME is searched
set project [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH [join [list \
    $XSCHEM_SHAREDIR/xschem_library/devices \
    $PDK_ROOT/sky130A/libs.tech/xschem \
    $project/cells/xschem \
    $project/blocks/lombias/xschem] :]
