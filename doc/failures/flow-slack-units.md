# Controller flow: slack printed in seconds

The first corner timing run printed `setup_slack_ps -0.000` although the report above it showed −219.9 ps. `sta::worst_slack_cmd` returns seconds, and the script formatted that number as picoseconds. It now converts with `sta::time_sta_ui`, which gives the SDC's unit (ps), and the measurement tests read a known −17.034 ps as −0.017034 ns.
