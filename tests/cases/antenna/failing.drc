# stops at once, as a deck with an error does
raise "stopped on purpose"
