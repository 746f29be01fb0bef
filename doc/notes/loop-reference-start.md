# Reference start and the entry error

The loop bench sets the entry error from a short pre-run of the same deck, which gives the time of the divider's second edge after the restart. The reference is then placed so that one of its edges comes the wanted lead ahead of that divider edge.

The first version shifted the phase of the reference sine, and at tt the first logged reference edge came 1.5 ns away from where the pre-run predicted. The reference buffer's input is AC-coupled and self-biased, so with a new phase the sine starts from a new voltage and the buffer's start-up moves its first edges. The second version held the sine at its midpoint until a start delay, which put the entry edge exactly where it was wanted (27.9 ps against 25 ps, the difference being the detector's kickback on the divider). The following reference periods were then 21, 15, 11, 8 and 5 ps long, because the coupling (1 pF and 40 kohm, about 40 ns) still carried the start-up's offset. The reference appeared to slip by about 70 ps over the first six cycles, more than the loop corrects at its fine unit, and the transistor run was refused because the error never turned.

The bench now runs the reference buffer alone, with the detector and a wire load on ref_clk, for 30 periods (about 17 CPU s). At the end its period error is under 0.01 ps. The closed-loop runs take the sine phase and the buffer's input node voltages (ref_in and the buffer's gate node) from that run at the matching point of its last period, so each run starts with the buffer in its periodic steady state. Its edges then fall at fixed times from t = 0, and the harness ignores the edges before the entry.

The entry error of the transistor run sits close to the bench's tolerance of 5 ps. Three runs of the loop bench at tt (schematic) on the same day entered at 29.84, 29.38 and 30.13 ps against the wanted 25 ps, while the counter and detector netlists were being reworked between them. The last was refused ("the transistor run entered at 30.1 ps, not 25 ps"), so it printed no count, sign or power figure. The pre-run's reference edges fall far from the divider's, and in the run itself the reference edge comes 25 ps ahead of the divider edge, so the detector's load on div_p changes just as the divider switches. Cause not confirmed beyond that. Placing the pre-run's reference near the predicted divider edge, or a second short pre-run, would take the shift into the prediction.

The transistor forms now make a second pre-run with the reference placed at the first estimate of the entry, and take the entry from its divider edge. At slow the loop bench's transistor run then entered at 25.6 ps against the wanted 25 ps, where the run before the change had entered at 32.5 ps and was refused (loop bench at slow, schematic, same day; the second pre-run cost 157 CPU s). The settling runs keep one pre-run, since their entry has no tolerance gate.

The transistor run has since gone back to one pre-run, because its budget holds one. It places the reference 5 ps later for the kickback instead, and at tt it then entered at 24.2 ps against the wanted 25 ps. The settling runs now make the second pre-run, and there it measures the phase error at the entry edge and moves the reference by the difference, because their entry is checked as well (note "Settling runs that never read the analog top").
