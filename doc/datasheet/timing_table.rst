.. written by python3 -m skysizer.datasheet RUN_FOLDER --commit 34af0bc from spec/values.csv of the run; do not edit

.. csv-table::
   :header: interval, in the cycle, row, needed, where, spare

   "PRE_N low (precharge)","0.55","tile_precharge_time","0.3357","ss_125","0.21431"
   "WLEN falling to PRE_N falling (word line off)","0.55","tile_word_line_off","0.52758","ss_125","0.022422"
   "WE high (write of 0)","1.3","write_pull_0","0.42599","ss_125","0.87401"
   "WE high (write of 1)","1.3","write_pull_1","0.41509","ss_125","0.88491"
   "WLEN high (word line rise)","1.3","word_line_rise","0.14826","ss_125","1.1517"
   "SAE high (sense)","0.8","sense_resolve_time","0.48241","ss_m40 split=0.03","0.31759"
   "SAE to Q taken (sense)","1","sense_resolve_time","0.48241","ss_m40 split=0.03","0.51759"
