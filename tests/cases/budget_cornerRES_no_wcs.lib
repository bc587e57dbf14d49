* budget parser case: no worst-case section
.LIB res_typ
  .param rsh_rppd  = 260.0
  .param rsh_rsil  = 7.0
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 234.0
  .param rsh_rsil  = 6.02
.ENDL res_bcs
