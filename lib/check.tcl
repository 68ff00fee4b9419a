# ---------------------------------------------------------------------------
# check.tcl  option checks shared by every primitive
# ---------------------------------------------------------------------------

proc lombias::fail {primitive option message} {
    return -code error -errorcode [list LOMBIAS $option] "$primitive $option: $message"
}

# Options over the defaults
proc lombias::options {primitive defaults arguments} {
    if {[llength $arguments] % 2} {
        set missing [lindex $arguments end]
        foreach key [lrange $arguments 0 end-1] next [lrange $arguments 1 end] {
            if {[dict exists $defaults $key] && [dict exists $defaults $next]} {
                set missing $key
                break
            }
        }
        fail $primitive $missing "has no value; allowed [join [dict keys $defaults] {, }]"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail $primitive $key "is not an option; allowed [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

proc lombias::check_name {primitive name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail $primitive -name "'$name' is not a cell name; allowed a letter, then letters, digits and underscores"
    }
}

proc lombias::check_integer {primitive options option low high} {
    set value [dict get $options $option]
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        fail $primitive $option "'$value' is not allowed; allowed an integer from $low to $high"
    }
}

proc lombias::check_size {primitive options {length -l}} {
    variable rule
    set type [dict get $options -type]
    lassign [bin_range $type] lmin lmax wmin wmax
    foreach {option low high} [list -w $wmin $wmax $length $lmin $lmax] {
        set value [dict get $options $option]
        if {![string is double -strict $value]} {
            fail $primitive $option "'$value' is not a number; allowed $low to $high um"
        }
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            fail $primitive $option "$value is outside $low to $high um, the model bins of [model $type]"
        }
        if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
            fail $primitive $option "$value is off the $rule(grid) um grid; allowed $low to $high um on that grid"
        }
    }
    if {![in_bins $type [dict get $options -w] [dict get $options $length]]} {
        fail $primitive -w "w [dict get $options -w] with [string range $length 1 end] [dict get $options $length] falls in no model bin of [model $type]"
    }
}

proc lombias::check_common {primitive options} {
    check_name $primitive [dict get $options -name]
    if {[dict get $options -type] ni {nfet pfet}} {
        fail $primitive -type "'[dict get $options -type]' is not allowed; allowed nfet or pfet"
    }
    check_integer $primitive $options -fingers 1 200
    check_integer $primitive $options -dummies 1 8
    check_size $primitive $options
}
