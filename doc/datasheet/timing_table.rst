.. written by python3 -m skysizer.datasheet RUN_FOLDER --commit 6771704 from spec/values.csv of the run; do not edit

.. csv-table::
   :header: interval, in the cycle, row, needed, where, spare

   "PRE_N low (precharge)","0.55","precharge_time","0.31697","ss_125","0.23303"
   "WE high (write of 0)","1.3","write_pull_0","0.42599","ss_125","0.87401"
   "WE high (write of 1)","1.3","write_pull_1","0.41509","ss_125","0.88491"
   "WLEN high (word line rise)","1.3","word_line_rise","0.19072","ss_125","1.1093"
   "SAE high (sense)","0.8","sense_resolve_time","0.49154","ss_125 split=0.03","0.30846"
   "SAE to Q taken (sense)","1","sense_resolve_time","0.49154","ss_125 split=0.03","0.50846"
