# hushwire: OpenSTA reads a Liberty file; every Warning/Error line is a failure
read_liberty {lib}
puts "hushwire: read ok"
