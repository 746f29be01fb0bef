# Operating point of the whole top

The operating point of the whole analog top did not converge: dynamic and true gmin stepping failed, then source stepping, and ngspice's transient operating point stopped with a time step too small. The logs named a fine-bank unit's driver node and dynamic nodes of the swallow counter as singular. Each block's own bench converged, so the cause lies in nodes that only gates and off devices touch once the blocks are joined.

The loop bench's decks set `rshunt=1e9`, a 1 Gohm shunt from every node to ground, and the operating point then converges by dynamic gmin stepping in about 15 s. The shunt adds at most 1.3 nA to a node. The dynamic nodes that the loop relies on are refreshed every pre_clk or reference cycle, where 1.3 nA droops a 2 fF node by under 5 mV. The band counter's own bench runs without the shunt, so its hold test is not helped by it.
