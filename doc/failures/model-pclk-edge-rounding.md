# Bus writes lost in the loop model

In the first figures run on the typical file, the change from ratio 9 to 6 never started: the CTRL write answered without pslverr, but CTRL still read 0x91. Each pclk falling edge was scheduled half a period after the rising edge and the next rising edge half a period after that, while a transfer waited for the rising edge at the last rise plus one period. The two sums differed in the last bit, so the wait ended just before the edge and the transfer lost a cycle. Both edges are now scheduled from the rising edge, so the time waited for is exactly an event's time, and the figures test makes 42 ratio writes, each taken.
