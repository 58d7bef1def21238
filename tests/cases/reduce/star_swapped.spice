* star, extracted by Magic
.subckt star a s b
X1 a s__t1 sky130_fd_pr__res_generic_po w=1 l=1
X2 s__t2 b sky130_fd_pr__res_generic_po w=1 l=1
Rw0 s s__c 1
Rw1 s__c s__t1 4
Rw2 s__c s__t2 2
.ends star
