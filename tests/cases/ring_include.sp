.include "ringmm_cells.sp"
