drc off
cd {{ folder }}/mag
load {{ cell }}
lef write {{ lef }} -hide
puts "WROTE {{ cell }}.lef"
quit -noprompt
