read_liberty $::env(ADKIN_LIB)
puts "lib cells: [llength [get_lib_cells $::env(ADKIN_LIB_NAME)/*]]"
report_lib_cell $::env(ADKIN_LIB_NAME)/$::env(ADKIN_CELL)
