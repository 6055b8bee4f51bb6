# Counters: first fb period short after reset

At 2.6 GHz and the typical corner, with P = 4 and S = 4, the first fb period after rst fell was 17 input cycles instead of 20, and the later periods were correct. At P = 4 and S = 3 the first period was 17 instead of 19.

rst fell 0.5 ns before a prescaler edge. The terminal-count pair (tcb and tc) then took about 0.4 ns to switch, because a two-high PMOS stack of minimum width drove the select inputs of seven multiplexers. At that edge the low bits of the program counter counted while the top bit was still loaded, so the counter went from 4 to 7 instead of 3. Any asynchronous release near an edge can split the bits this way.

rst is now retimed by a TSPC flip-flop on the counters' clock, so the load is released just after an edge and the logic has a whole prescaler period to settle. The tc and tcb drivers were widened (3.0 um PMOS in the stack, 2.0 um over 1.0 um in the inverter). The retiming delays the release by one prescaler period, which does not change the spacing of the fb edges.
