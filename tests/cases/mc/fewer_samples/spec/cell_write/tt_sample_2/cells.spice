* The cells of bench cell_write
* sram6t_cell, extracted by Magic
