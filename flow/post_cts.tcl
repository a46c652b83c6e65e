# Tree cells named after a port bit
# The timer finds no cell of an escaped SPEF name such as clkbuf_0_in[0] (STA-1648), so
# those cells get plain names. Other bracketed names are left alone.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if { [regexp {^clk(buf|load|inv)_} $name] && [regexp {[][]} $name] } {
    set plain [string map {[ _ ] _} $name]
    puts "renaming $name to $plain"
    $inst rename $plain
  }
}
