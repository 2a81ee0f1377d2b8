# worst path of each check at each corner alone, read by the bench
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded -digits 4 \
            > $::env(REPORTS_DIR)/6_${check}_$corner.rpt
    }
}
