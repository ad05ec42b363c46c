# Antenna check on the final database
read_db $::env(BEADLE_ODB)
check_antennas -report_file $::env(BEADLE_ANTENNA_REPORT)
