# Band counter static bits

The first static bit was a transmission-gate master and slave with weak keepers (13 devices). Its clock
complement came from the slave node of the bit below. That node changes before the bit's output and is only
weakly driven, so both gates of the next bit were half open together and bits above 1 never toggled (count 0
after 300 cycles).

With a local inverter for the complement, bit 1 toggled on both clock edges. When the master gate opened, the
master node and its keeper overwrote the slave node through the gate, because the slave node was held only by
its own weak keeper. The master gate now takes the strongly driven output q and the slave is a clocked
inverter, so no latch input is a weakly held node. A bit costs 17 devices.
