* TINV_X1 stand-in for characteriser tests: ports only
.subckt TINV_X1 A EN Y VDD VSS
.ends TINV_X1
