# Copies of the project with one patch applied, and the checks of a known-answer test.
# The test sets root, work (its copies' folder) and test (its name in tests/misses) first.

file delete -force $work
file mkdir $work

# Copy of the project (with its build) holding one patch; returns its folder.
proc copy_with {name patch} {
    global root work
    set folder [file join $work $name]
    exec rsync -a --exclude .git --exclude build/signoff --exclude build/known_answer $root/ $folder/
    if {$patch ne ""} {
        exec patch -d $folder -p1 -s -i [file join $root tests cases $patch]
    }
    return $folder
}

proc in_copy {folder script} {
    set here [pwd]
    cd $folder
    try {
        return [uplevel 1 $script]
    } finally {
        cd $here
    }
}

# Known misses: tests/misses lines 'TEST: ID  reason' report and do not fail.
set listed {}
set stream [open [file join $root tests misses]]
foreach line [split [read $stream] \n] {
    if {[regexp "^${test}: (.+?)\\s{2,}\\S" $line -> id]} {
        lappend listed $id
    }
}
close $stream

set failures 0
proc check {ok message {id ""}} {
    global failures listed
    if {$ok} {
        puts "ok: $message"
    } elseif {$id ne "" && $id in $listed} {
        puts "listed miss: $message"
    } else {
        puts "FAILED: $message"
        incr failures
    }
}

proc verdict {} {
    global failures
    puts "[expr {$failures == 0 ? {known answer passed} : {known answer FAILED}}]"
    exit [expr {$failures > 0}]
}
