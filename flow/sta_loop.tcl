# Loop timing of efb_modulator
read_liberty build/sta/slow.lib
read_verilog build/sta/efb_modulator.syn.v
link_design efb_modulator

create_clock -name clk_word -period 10.0 [get_ports clk_word]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay 0.0 -clock clk_word [delete_from_list [all_inputs] [get_ports {clk_word}]]
set_output_delay 0.0 -clock clk_word [all_outputs]

# Loop registers: the error word e_q, the copies of e(-1), e(-2) and f(-1), and T(0)
# of the next word (t0s_q, t0c_q), all fed back as the next word's state. Loop paths start and
# end at them. A register that resets to 1 drives its named net through an inverter,
# so a driver without a clock pin is followed back one cell. A register whose Q net
# was renamed by synthesis would drop out of the set silently, so the count is checked.
proc driver_of {net} {
  foreach p [get_pins -of_objects $net] {
    if {[get_property $p direction] == "output"} {
      return [lindex [split [get_full_name $p] /] 0]
    }
  }
  return ""
}
proc is_register {inst} {
  return [expr {[llength [get_pins -quiet $inst/CLK]] > 0}]
}
proc regs_driving {patterns} {
  set cells {}
  foreach pattern $patterns {
    foreach n [get_nets -quiet $pattern] {
      set inst [driver_of $n]
      if {$inst == ""} { continue }
      if {![is_register $inst]} {
        set inputs [get_pins -quiet $inst/A]
        if {[llength $inputs] != 1} { continue }
        set inst [driver_of [get_nets -of_objects [lindex $inputs 0]]]
        if {$inst == "" || ![is_register $inst]} { continue }
      }
      lappend cells $inst
    }
  }
  return [get_cells [lsort -unique $cells]]
}
set loop_regs [regs_driving {e_q[*] ne_q[*] nf_q[*] t0s_q[*] t0c_q[*]}]
set loop_count [llength $loop_regs]
puts "loop registers: $loop_count"
if {$loop_count < 64} {
  puts "ERROR: expected at least 64 loop registers, found $loop_count"
  exit 1
}
set loop_d {}
foreach c $loop_regs { lappend loop_d [get_pins [get_full_name $c]/D] }

puts "=== worst loop path (loop register to loop register) ==="
report_checks -path_delay max -from $loop_regs -to $loop_d -format full -digits 3 -group_path_count 1
set lp [lindex [find_timing_paths -path_delay max -from $loop_regs -to $loop_d] 0]
set lslack [get_property $lp slack]

puts "=== worst path into a loop register from any start ==="
report_checks -path_delay max -to $loop_d -format end -digits 3 -group_path_count 3
set ap [lindex [find_timing_paths -path_delay max -to $loop_d] 0]
set aslack [get_property $ap slack]

puts "=== worst path of the whole block ==="
report_checks -path_delay max -format end -digits 3 -group_path_count 5
report_wns -digits 3
report_tns -digits 3

puts "=== hold (min) ==="
report_checks -path_delay min -format end -digits 3 -group_path_count 3

puts [format "loop_slack_ns = %.3f (loop registers to loop registers)" $lslack]
puts [format "loop_in_slack_ns = %.3f (any start to loop registers)" $aslack]
puts [format "worst_setup_slack_ns = %.3f" [worst_slack -max]]
exit
