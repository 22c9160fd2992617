# Divider bench ran five minutes with kit flip-flops

The first version used kit flip-flops (four with set and reset and four with reset) for the ratio register and the load synchroniser. The divider counted correctly at the typical corner, but the bench took 5 minutes 20 seconds against the two-minute budget, since the kit cells held more than half of the 470 transistors and every transistor is evaluated at every time step. The ratio register became four transparent latches opened in a capture window, the synchroniser and the start flag became own static cells, and the whole divider is now 292 transistors with no kit cell. With fewer cycles in the bench, the typical run then took about 112 seconds. The bench has since gained the refused-code segment and a longer ring record, and a hand run at typical on a loaded machine took 283 CPU-seconds.
