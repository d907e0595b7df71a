* The cells of bench bitcell_vt