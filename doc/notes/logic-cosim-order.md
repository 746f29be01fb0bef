# Fine-line order under d_cosim

The first d_cosim run of livlo_logic in ngspice (Icarus through ivlng) listed every vector port's nodes most significant bit first. With the fine code centred at 32, the nodes named fine63 to fine32 came out high and fine31 to fine0 low, which is the wrong half. The ports of 16 bits or fewer (reg_rdata, coarse, current_code, offset_code, target, p, s and every input) do take their nodes most significant bit first, but the 64-bit fine port is passed as two 32-bit words with the low word first.

A deck that loads the logic through d_cosim must therefore list the fine nodes as fine31 down to fine0 and then fine63 down to fine32. tests/rtl/cosim_order.sh checks this. It writes MANUAL_FINE with code 5 through d_cosim and expects fine0 to fine4 high and fine5, fine31, fine32 and fine63 low. It passes with the ngspice 45 on this machine.
