.. written by python3 -m skysizer.datasheet RUN_FOLDER --commit 6771704 from spec/values.csv of the run; do not edit

.. csv-table::
   :header: row, limit, worst, unit, where, margin, status

   "hold_snm","at least 300","424.11","mV","ff_125","124.11","met"
   "read_snm","at least 120","151.52","mV","ff_125","31.52","met"
   "write_margin","at least 200","387.5","mV","ss_m40","187.5","met"
   "read_snm_3sigma","at least 30","163.11","mV","tt, 3sigma of 40 samples","133.11","met"
   "standby_current","at most 100","9.2701","nA","tt","90.73","met"
   "march_errors","at most 0","0","reads","tt","0","met"
   "bitcell_area","at most 10","7.8926","um2","the bounding box of sram6t_cell","2.1074","met"
   "cell_hold_snm","at least 300","422.86","mV","ff_125","122.86","met"
   "cell_read_snm","at least 120","139.9","mV","ff_125","19.9","met"
   "cell_write_margin","at least 200","390.59","mV","ss_m40","190.59","met"
   "cell_read_snm_3sigma","at least 30","141.88","mV","tt, 3sigma of 40 samples","111.88","met"
   "bitcell_area_stretch","at most 6","7.8926","um2","the bounding box of sram6t_cell","-1.8926","missed (stretch)"
   "retention_voltage","at most 600","","mV","","","not in the run (stretch)"
   "iddt_coverage","at least 98.2","","%","","","not in the run (stretch)"
   "march_cells_set","at most 0","0","cells","tt","0","met"
   "march_end_state","at most 0","0","cells","tt","0","met"
   "march_split_at_sae","at least 97","128.36","mV","ss_125","31.363","met"
   "address_errors","at most 0","","reads","","","not in the run"
   "address_cells_set","at most 0","","cells","","","not in the run"
   "tile_standby_cells_set","at most 0","0","cells","tt","0","met"
   "precharge_time","at most 0.5","0.31697","ns","ss_125","0.18303","met"
   "precharge_cells_set","at most 0","0","cells","tt","0","met"
   "write_pull_0","at most 0.5","0.42599","ns","ss_125","0.074012","met"
   "write_pull_1","at most 0.5","0.41509","ns","ss_125","0.084906","met"
   "write_flips_0","at least 1.08","1.1944","V","ss_125","0.1144","met"
   "write_flips_1","at least 1.08","1.1945","V","ss_125","0.11447","met"
   "write_cells_set","at most 0","0","cells","tt","0","met"
   "sense_resolve_time","at most 0.5","0.49154","ns","ss_125 split=0.03","0.00846","met"
   "sense_reads","at least 1","1","pass","tt split=0.03","0","met"
   "sense_holds","at least 1","1","pass","tt","0","met"
   "word_line_rise","at most 0.2","0.19072","ns","ss_125","0.009279","met"
   "word_line_low","at most 100","4.6973","mV","ff_125","95.303","met"
   "decoder_cells_set","at most 0","0","cells","tt","0","met"
   "decoder_function","at most 0","0","lines","tt","0","met"
   "decoder_function_cells_set","at most 0","0","cells","tt","0","met"
