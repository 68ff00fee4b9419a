# ---------------------------------------------------------------------------
# rules.test  rule table and model bins
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test rules-load "the rule table loads from the technology" -body {
    expr {[lombias::load_rules] >= 20}
} -result 1

test rules-values "rules read from Magic match the kit's rule values" -body {
    list $lombias::rule(poly_space) $lombias::rule(diff_space) $lombias::rule(li_width) $lombias::rule(via1_size)
} -result {0.21 0.27 0.17 0.26}

test rules-bins "the 1.8 V device bins span the kit's range" -body {
    lombias::load_bins
    list [lombias::bin_range nfet] [lombias::bin_range pfet]
} -result {{0.15 20.2 0.42 1010.0} {0.15 20.2 0.42 1010.0}}

test rules-bins-missing "a model file without bins stops the load" -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory nokit]
} -body {
    list [catch {lombias::load_bins} message] [string match "*models_fet.spice*" $message]
} -cleanup {
    set ::env(PDK_ROOT) $saved
    lombias::load_bins
    removeDirectory nokit
} -result {1 1}

cleanupTests
