# Wires short of the metal of fingers under 0.3 um

A test table with two-finger holds (0.25 um fingers) and feedback devices of 0.3 um fingers gave M1.d errors and an LVS mismatch. Under 0.3 um the kit's PCell draws a 0.3 um active but the finger's metal shorter, so the wires that began at the active's inner edge left each hold's drain metal an island. The via landings on 0.3 um feedback columns were also under the 0.09 um2 minimum of metal1. The crossing wires and the hold drains now start 0.05 um inside the column's own metal end, and the landings on the stack-node strap are 0.29 by 0.33 um.
