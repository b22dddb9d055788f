* test case: cells without strongarm
.subckt diff_pair inp inn dp dn tail vss
C1 dp vss 10f
.ends diff_pair
