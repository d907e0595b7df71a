* -----------------------------------------------------------------------------
* gl_column.sp    bitline precharge, keeper and write driver
* -----------------------------------------------------------------------------
.subckt gl_column bl pre_n wd_en din sn mode vddp vss
.ends gl_column
