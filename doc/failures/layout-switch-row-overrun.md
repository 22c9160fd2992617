# Band switches run into the stack cluster

A test table with the references on 32 fingers shortened the nmos references to 29 um, while the band switches, drawn in 2 um fingers, made a row of 53 um. The switch row ran over the tie at the left of the stack rows: DRC found contact bars on the switch gates, and LVS found leg3 shorted to vss through the tie. The script now works out how far the switches reach and, where they are longer than the references, moves the nmos references left, so the switches end 1 um before the tie.
