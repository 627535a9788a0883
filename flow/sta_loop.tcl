# Loop timing of efb_modulator
read_liberty build/sta/slow.lib
read_verilog build/sta/efb_modulator.syn.v
link_design efb_modulator

create_clock -name clk_word -period 10.0 [get_ports clk_word]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay 0.0 -clock clk_word [delete_from_list [all_inputs] [get_ports {clk_word}]]
set_output_delay 0.0 -clock clk_word [all_outputs]

# The loop register: e_q (errors of one word, fed back as the next word's state).
# Loop paths end at its D pins (they start at e_q and at gx_q).
proc regs_driving {pattern} {
  set cells {}
  foreach n [get_nets $pattern] {
    foreach p [get_pins -of_objects $n] {
      if {[get_property $p direction] == "output"} {
        lappend cells [get_property $p full_name]
      }
    }
  }
  set out {}
  foreach p $cells { lappend out [lindex [split $p /] 0] }
  return [get_cells $out]
}
set loop_regs [regs_driving {e_q[*]}]
set loop_d {}
foreach c $loop_regs { lappend loop_d [get_pins [get_property $c full_name]/D] }

puts "=== worst loop path (e_q -> e_q, ending at the loop register) ==="
report_checks -path_delay max -from $loop_regs -to $loop_d -format full -digits 3 -group_path_count 1
set lp [lindex [find_timing_paths -path_delay max -from $loop_regs -to $loop_d] 0]
set lslack [get_property $lp slack]

puts "=== worst path into the loop register from any start ==="
report_checks -path_delay max -to $loop_d -format end -digits 3 -group_path_count 3
set ap [lindex [find_timing_paths -path_delay max -to $loop_d] 0]
set aslack [get_property $ap slack]

puts "=== worst path of the whole block ==="
report_checks -path_delay max -format end -digits 3 -group_path_count 5
report_wns -digits 3
report_tns -digits 3

puts "=== hold (min) ==="
report_checks -path_delay min -format end -digits 3 -group_path_count 3

puts [format "loop_slack_ns = %.3f (e_q -> e_q)" $lslack]
puts [format "loop_in_slack_ns = %.3f (any start -> e_q)" $aslack]
puts [format "worst_setup_slack_ns = %.3f" [worst_slack -max]]
exit
