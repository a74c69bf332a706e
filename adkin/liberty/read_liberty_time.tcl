# Time one read_liberty of the file named by ADKIN_LIBERTY, in microseconds
set microseconds [lindex [time {read_liberty $::env(ADKIN_LIBERTY)} 1] 0]
puts "read_liberty_us $microseconds"
