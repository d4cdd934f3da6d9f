namespace eval nisku::files {
    namespace export *
}

# whole text of a file that a figure depends on, failing with the file's kind when it is missing
proc nisku::files::read_text {path kind} {
    if {![file exists $path]} {
        error "no $kind $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
