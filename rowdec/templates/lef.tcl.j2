drc off
set build [file normalize [file join [file dirname [info script]] ..]]
cd [file join $build mag]
load {{ cell }}
lef write [file join $build views {{ cell }}.lef] -hide
puts "WROTE {{ cell }}.lef"
quit -noprompt
