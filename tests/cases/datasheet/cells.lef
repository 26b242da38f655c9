MACRO sky130_fd_sc_hd__inv_2
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__inv_2
