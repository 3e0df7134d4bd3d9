# ------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner after routing
# ------------------------------------------------------------------

# report_worst_slack takes no corner in this OpenSTA, so each corner's
# worst slack is written in its format from the scene of that corner.
set channel [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    if { $scene eq "NULL" } {
        close $channel
        error "corner $corner is not defined"
    }
    puts $channel "corner $corner"
    foreach side {max min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        puts $channel [format "worst slack %s %.4f" $side $slack]
    }
}
close $channel
