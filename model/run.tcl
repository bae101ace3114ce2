# compiles and runs a testbench of the model in a work folder. The parameters (a
# dict) set the testbench's VDD and, by defparam, every other one on its rail dut.

namespace eval model {
    variable folder [file dirname [file normalize [info script]]]
}

proc model::run {testbench parameters work} {
    variable folder
    if {![dict size $parameters]} {
        error "no parameters for $testbench"
    }
    set work [file normalize $work]
    file mkdir $work
    set source [file join $work ${testbench}_parameters.sv]
    set channel [open $source w]
    puts $channel "module ${testbench}_parameters;"
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            close $channel
            error "parameter $name is not a number: \"$value\""
        }
        set target [expr {$name eq "VDD" ? "$testbench.VDD" : "$testbench.dut.$name"}]
        puts $channel "    defparam $target = [format %.6e $value];"
    }
    puts $channel "endmodule"
    close $channel

    set binary [file join $work $testbench.vvp]
    exec iverilog -g2012 -o $binary [file join $folder rail.sv] [file join $folder $testbench.sv] $source 2>@1
    set here [pwd]
    cd $work
    set status [catch {exec vvp -n $binary 2>@1} output]
    cd $here
    if {$status} {
        error "vvp failed on $testbench: $output"
    }
    return $output
}
