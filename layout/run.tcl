# Runs the block script named by LAYOUT_SCRIPT in Magic, and exits non-zero on any error
if {[catch {source $env(LAYOUT_SCRIPT)}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
