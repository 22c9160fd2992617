# Dynamic nodes of stages 1 and 2 drooped at the keep-alive frequency

With all six flip-flops of the 2/3 chain in TSPC, a 20 MHz input at ff, 1.14 V, 125 C still counted 12 correctly, but the second-stage node of the stage 2 toggle fell from 1.14 V to 0.61 V during a 150 ns clock-high phase and its floating output rose to 0.33 V, so there was almost no margin left. Stages 1 and 2 are clocked by the toggles of the stages before them, which stay low for up to 300 ns at 20 MHz, far longer than the 25 ns that stage 0 must hold. Stages 1 and 2 are now static master-slave flip-flops with their reset in the latch gates; stage 0 on clk_vco stays TSPC.
