# Settling budget

namespace eval budget {}

# Settling budget after "A Low-Power Low-Voltage High-Performance Fully
# Differential OTA in 65-nm CMOS Process", section III.A. The total error
# splits into the static error 1/(beta A) and the dynamic error of linear
# settling exp(-t/tau), with tau = 1/(beta w_u). The time left after the
# slew and edge allowances sets the smallest unity-gain frequency.
proc budget::settling {gain_db beta error window slew edge} {
    foreach {name value} [list gain_db $gain_db beta $beta error $error window $window slew $slew edge $edge] {
        if {![string is double -strict $value]} {
            error "budget: $name '$value' is not a number"
        }
    }
    if {$beta <= 0 || $beta > 1} {
        error "budget: beta must lie in (0, 1], not $beta"
    }
    set gain [expr {10 ** ($gain_db / 20.0)}]
    set static [expr {1.0 / ($beta * $gain)}]
    set dynamic [expr {$error - $static}]
    if {$dynamic <= 0} {
        error [format "budget: the static error %.3g%% of %g dB leaves nothing of %.3g%%" \
            [expr {$static * 100}] $gain_db [expr {$error * 100}]]
    }
    set linear [expr {$window - $slew - $edge}]
    if {$linear <= 0} {
        error "budget: the slew and edge allowances use up the settling window"
    }
    set constants [expr {-log($dynamic)}]
    set tau [expr {$linear / $constants}]
    set pi [expr {acos(-1)}]
    dict create static $static dynamic $dynamic time_constants $constants linear_time $linear \
        tau $tau ugf_min [expr {1.0 / (2 * $pi * $beta * $tau)}]
}

# Slewing time of the step, section III.A. The pair leaves its linear
# range at sqrt(2) times its overdrive, taken as 2 ID/gm, and the input
# sees beta times the output step. Equations 9 and 10 do not read in the
# copy of the paper, so this follows its prose.
proc budget::slew_time {tau beta step gm_id} {
    set overdrive [expr {2.0 / $gm_id}]
    set ratio [expr {$beta * $step / (sqrt(2) * $overdrive)}]
    expr {$ratio > 1 ? $tau * ($ratio - 1) : 0.0}
}

# Effective load, section III.A, equation 12
proc budget::effective_load {load output_parasitic beta input_side} {
    expr {$load + $output_parasitic + $beta * $input_side}
}
