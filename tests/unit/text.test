# ---------------------------------------------------------------------------
# text.test  reading and table printing shared by checks and studies
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join $::root checks text.tcl]
set density [file join $::root tests cases density]
set tables  [file join $::root tests cases tables]

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

test text-read-missing "a missing file fails, naming the calling script" -body {
    list [catch {read_whole unit [file join $density nokit.txt]} message] [string match {unit: cannot read *nokit.txt} $message]
} -result {1 1}

# A name with a digit is read whole, and a longer name that starts with it
# is another name
test text-figures-digits "names that hold a digit are read" -body {
    read_figures unit [file join $::root tests cases text digits.log] {sink1_dev_pct sink12_dev_pct}
} -result {sink1_dev_pct 1.5091394733e+00 sink12_dev_pct -2.5e-01}

test text-number "digits only, with a sign, a point and an exponent" -body {
    lmap value {1.5 -40.64 +2 .5 2e-3 1.E5 nan inf 0.97e 0x10 { 1} {}} {is_number $value}
} -result {1 1 1 1 1 1 0 0 0 0 0 0}

# ---------------------------------------------------------------------------
# Subcircuit devices
# ---------------------------------------------------------------------------

# Three tiles of unit_pair, each with its two devices and its dummy
test text-devices-tiles "tiles opened, every device named and sized, dummies kept" -body {
    read_devices unit $tables unit_tiles
} -result [lrepeat 3 {XA1 2.000 0.500} {XB2 2.000 0.500} {XD3 2.000 0.500}]

test text-devices-stack "both devices of a stacked finger and of its dummy" -body {
    read_devices unit $density unit_stack
} -result {{XM1_1 2.000 1.000} {XC1_1 2.000 0.500} {XD1_1 2.000 1.000} {XD1_2 2.000 0.500}}

foreach {case folder cell pattern} {
    missing      density  nokit    {unit: cannot read *nokit.spice}
    unsized      tables   unsized  {unit: unsized has a device without a size: XA1 *}
    unread_line  density  unread   {unit: unread has an unread line: XA1}
    no_devices   density  empty    {unit: empty has no devices}
} {
    test text-devices-$case "a subcircuit with $case fails, naming the calling script" -body {
        list [catch {read_devices unit [set $folder] $cell} message] [string match $pattern $message]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

test text-simple-table "a simple table sized to its widest cell" -body {
    simple_table {Cell Value} {{``a``  1.0} {``long_name`` 22.5}}
} -result {=============  =====
Cell           Value
=============  =====
``a``          1.0
``long_name``  22.5
=============  =====}

cleanupTests
