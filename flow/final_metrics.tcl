# the final stage writes its full timing report
set ::env(SKIP_REPORT_METRICS) 0
