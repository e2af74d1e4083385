# FILES
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# NGSPICE
# One thread a run, and the project's root on the source path for the decks' relative includes.
proc write_spiceinit {rundir root} {
    spit [file join $rundir .spiceinit] "set num_threads=1\nset xtrtol=3\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '$root' )\n"
}

# One deck of the run folder, its log kept beside it
proc simulate {name} {
    global rundir
    set status [catch {exec ngspice -b [file join $rundir $name.sp] 2>@1} log]
    spit [file join $rundir $name.log] $log
    if {$status} {
        error "ngspice failed on $name, see [file join $rundir $name.log]"
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $log -> value]} {
        error "no $name in the log"
    }
    return $value
}

# ENVIRONMENT
proc require_env {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
    }
}
