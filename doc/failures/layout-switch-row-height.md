# Band switches set the NMOS stack row's height

The 4 um band switches stood in the NMOS stack row, so the row was as tall as they were, although the stages' nmos are 2 um. Each stage's feedback nmos (0.2 um) then reached the stack-node bridge through about 4 um of metal1. The extraction gave each s*_nm 1.66 fF. The row's height now comes from the stage devices, holds and squaring inverters alone, the switches take their own bridge further out, and the starving row moves out only if that bridge needs it. s*_nm is 1.25 fF in the same extraction, and the cell lost 106 um2.
