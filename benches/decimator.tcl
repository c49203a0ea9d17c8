# Decimator bench
set root [pwd]
set folder $env(SIGNOFF_DIR)
set model [file join $root model jolcif_model.sv]
set filter [file join $root rtl sinc3.sv]

# Compile and run one testbench, and return what it printed
proc simulate {name sources args} {
    global folder
    set binary [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    puts "compiling $name"
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources >& [file join $folder $name.compile.log]}]} {
        puts stderr "iverilog failed on $name (see [file join $folder $name.compile.log])"
        exit 1
    }
    puts "running $name"
    if {[catch {exec vvp -n $binary {*}$args > $log 2>@1} message]} {
        puts stderr "vvp failed on $name: $message (see $log)"
        exit 1
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # echo the progress, leaving the counts to the end
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    return $text
}

# Read the one count of that name
proc count {text name} {
    set found [regexp -all -line -inline "^$name = (\\d+)\$" $text]
    if {[llength $found] != 2} {
        puts stderr "no single line '$name = N' in the output"
        exit 1
    }
    lindex $found 1
}

# filter against the direct convolution
set bits [file join $folder decimator_bits.txt]
set words [file join $folder decimator_words.txt]
set output [simulate decimator_tb \
    [list [file join $root benches decimator_tb.sv] $filter $model] +bits=$bits +words=$words]
set mismatches [count $output mismatches]

# reset test
set output [simulate decimator_reset_tb \
    [list [file join $root benches decimator_reset_tb.sv] $filter $model]]
set unknown [count $output unknown_bits]

puts "bitstream in $bits, output words in $words"
puts "mismatches = $mismatches"
puts "unknown_bits = $unknown"
