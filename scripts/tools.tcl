# tools that the make targets need, each named when it is missing
proc require_tools {args} {
    foreach tool $args {
        if {[auto_execok $tool] eq ""} {
            puts stderr "missing tool: $tool is not on PATH"
            exit 1
        }
    }
}
