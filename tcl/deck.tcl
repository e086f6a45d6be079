# -----------------------------------------------------------------------------
# deck.tcl  Head of a deck that a command bench writes
# -----------------------------------------------------------------------------

namespace eval deck {}

# The corner's header and cells go ahead of the bench, with temperature,
# supply and the bench's own parameters after the header so that they
# override the corner's.
proc deck::head {channel title temp vdd {parameters {}}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "a deck is written under signoff: $name is not set"
        }
    }
    puts $channel $title
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd"
    dict for {name value} $parameters {
        puts $channel ".param $name=$value"
    }
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
}
