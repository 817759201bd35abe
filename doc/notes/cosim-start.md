# Controller codes read 0 at the start of a co-simulation

In d_cosim the controller's outputs stayed 0 until the first clock edge at 1 ns, because d_cosim sends no output before its first input event. The decks pull rst_n low from 10 ps to a few ps later, so the preset codes appear at 28 ps.
