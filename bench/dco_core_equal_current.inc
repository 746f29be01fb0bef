* Class-B at Class-C's measured current
* Reads the line through the last two Class-B windows (step - 1 and step) at the current of window
* final_step. The run stops unless both windows were measured and their currents bracket Class-C's,
* because a line outside its two points would pass off an extrapolation as a reading.
let low = step - 1
let high = step
let current_c = current_list[final_step]
let measured = (current_c gt 0) and (current_list[low] gt 0) and (current_list[high] gt 0)
let measured = measured and (amplitude_list[low] gt 0) and (amplitude_list[high] gt 0)
let measured = measured and (share_list[low] gt 0) and (share_list[high] gt 0)
let measured = measured and (frequency_list[low] gt 0) and (frequency_list[high] gt 0)
let measured = measured and (code_list[low] ge 0) and (code_list[high] ge 0) and (code_list[low] ne code_list[high])
if measured eq 0
  echo dco_core: a Class-B window for the equal-current reading was not measured
  quit 1
end
let bracketed = (current_list[low] - current_c)*(current_list[high] - current_c) le 0
if (bracketed eq 0) or (current_list[low] eq current_list[high])
  echo dco_core: the last two Class-B windows do not bracket the Class-C current
  quit 1
end

let fraction = (current_c - current_list[low])/(current_list[high] - current_list[low])
let classb_code_equal = code_list[low] + fraction*(code_list[high] - code_list[low])
let amplitude_classb_v = amplitude_list[low] + fraction*(amplitude_list[high] - amplitude_list[low])
let share_classb = share_list[low] + fraction*(share_list[high] - share_list[low])
let idd_classb_ma = 1e3*(current_list[low] + fraction*(current_list[high] - current_list[low]))
let f_classb_ghz = 1e-9*(frequency_list[low] + fraction*(frequency_list[high] - frequency_list[low]))
let ct_classb_v = ct_list[low] + fraction*(ct_list[high] - ct_list[low])
let gate_classb_v = gate_list[low] + fraction*(gate_list[high] - gate_list[low])
let trough_classb_v = trough_list[low] + fraction*(trough_list[high] - trough_list[low])
let classb_code_low = code_list[low]
let classb_code_high = code_list[high]
let idd_classb_low_ma = 1e3*current_list[low]
let idd_classb_high_ma = 1e3*current_list[high]
