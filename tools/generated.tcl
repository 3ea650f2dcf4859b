# Writes a generated file, or with --check fails when the committed one differs

proc write_generated {arguments target text generator} {
    if {[lindex $arguments 0] eq "--check"} {
        set channel [open $target]
        set committed [read $channel]
        close $channel
        if {$committed ne $text} {
            puts stderr "$generator: [file tail $target] is out of date with its generator"
            exit 1
        }
        exit 0
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}
