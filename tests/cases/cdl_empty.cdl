* an emptied hand CDL: comments only, no .subckt
