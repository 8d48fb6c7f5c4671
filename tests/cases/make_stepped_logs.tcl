# Writes the fake p1db and ifbw logs of tests/cases/stepped from chosen gains
# tclsh tests/cases/make_stepped_logs.tcl, from the project's root

set folder [file join [file dirname [file normalize [info script]]] stepped]

# a log in ngspice's layout: windows of 50 ns after 50 ns of settling
proc write_log {name pins gains {frequencies {}}} {
    global folder
    set lines {{  Measurements for Transient Analysis} {}}
    set step 0
    foreach pin $pins gain $gains {
        incr step
        set from [expr {(2 * $step - 1) * 50e-9}]
        set to [expr {2 * $step * 50e-9}]
        set pinMv [expr {1e3 * 10 ** (($pin - 10.0) / 20.0)}]
        set ifMv [expr {$pinMv * 10 ** ($gain / 20.0)}]
        foreach {quantity amplitude} [list pin $pinMv if $ifMv] {
            lappend lines [format "%-20s=   %.5e from=  %.5e to=  %.5e" ${quantity}_s${step}_cos \
                [expr {-0.01 * $amplitude * 25e-12}] $from $to]
            lappend lines [format "%-20s=   %.5e from=  %.5e to=  %.5e" ${quantity}_s${step}_sin \
                [expr {$amplitude * 25e-12}] $from $to]
        }
    }
    set step 0
    foreach frequency $frequencies {
        incr step
        lappend lines [format "%-20s=  %.5e" if_s${step}_mhz $frequency]
    }
    set step 0
    foreach pin $pins gain $gains {
        incr step
        set pinMv [expr {1e3 * 10 ** (($pin - 10.0) / 20.0)}]
        lappend lines [format "%-20s=  %.5e" pin_s${step}_mv $pinMv]
        lappend lines [format "%-20s=  %.5e" if_s${step}_mv [expr {$pinMv * 10 ** ($gain / 20.0)}]]
    }
    lappend lines {} {} {Total analysis time (seconds) = 56.2032} {} {Total elapsed time (seconds) = 62.601 }
    set channel [open [file join $folder $name.log] w]
    puts $channel [join $lines \n]
    close $channel
}

set levels {-22 -18 -14 -10 -8 -6 -4 -2}

# gain rising 0.2 dB first, then 1 dB under the lowest level's at -7 dBm
write_log p1db_middle $levels {6.0 6.2 6.1 5.8 5.4 4.6 4.0 3.0}

# 1 dB under between the last two levels, at -10/3 dBm
write_log p1db_last_two $levels {6.0 6.0 5.95 5.9 5.8 5.6 5.2 4.6}

# the schematic at tt: 0.444 dB at -2 dBm
write_log p1db_none $levels {6.0453 6.0362 6.0181 5.9735 5.9307 5.8638 5.7602 5.6013}

set pins {-30 -30 -30 -30 -30}
set ifs {20 100 200 300 400}

# 3 dB under the 20 MHz gain at 266.67 MHz
write_log ifbw_middle $pins {6.0 5.5 4.0 2.5 1.0} $ifs

# between the last two, at 344.44 MHz
write_log ifbw_last_two $pins {6.0 5.6 4.8 3.8 2.0} $ifs

# 1.3 dB down at 400 MHz, a lower bound
write_log ifbw_none $pins {6.0 5.9 5.6 5.2 4.7} $ifs
