* Class-B current search, one window
* Takes current_list, final_step, step, code_now, classb_count and classb_last. Sets phase to 3 once the
* last two windows bracket the Class-C current, else code_next one code towards it.
let classb_count = classb_count + 1
let current_c = current_list[final_step]
let current_b = current_list[step]
let code_next = code_now
if classb_count ge 2
  let current_before = current_list[step - 1]
  if (current_before - current_c)*(current_b - current_c) le 0
    let classb_last = 1
  end
end
if classb_last or (classb_count ge 4)
  let phase = 3
else
  let code_next = code_now + 1 - 2*(current_b gt current_c)
  if (code_next lt 0) or (code_next gt 31)
    let phase = 3
  end
end
