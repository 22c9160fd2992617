# Supply tracks open, joined only through the ties

Adding well and substrate ties at the ends of the stack rows, an edit moved the vias from the side channels' own-supply tracks to the spines out of their loop, so the track that feeds the holds' and squaring inverters' sources reached neither rail by metal. Magic joined it through the new ties and the well or substrate, and netgen matched, but signoff's LVS found the hold and the second squaring inverter reaching their net only through the well. The vias are back in the loop, one for each track, and the check passed again.
