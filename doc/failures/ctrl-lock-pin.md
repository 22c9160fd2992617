# Controller raised clk_en before the lock pin

The lock pin came from the status word after its crossing into pclk, while clk_en came straight
from the sequencer, so at every first lock clk_en rose three to five reference cycles before lock.
The logic bench's start-up cases read the pins once a reference cycle and saw the tile's clock on
before lock. The pin is now the sequencer's lock flop, held low from pclk during a ratio write and
while the reference is missing, so both rise on the same reference edge. STATUS keeps the
synchronised copy, which follows a few cycles later.
