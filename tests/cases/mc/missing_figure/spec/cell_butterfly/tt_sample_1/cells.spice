* The cells of bench cell_butterfly
* sram6t_cell, extracted by Magic
