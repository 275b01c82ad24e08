* A cell for the model subset tests
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB kit_fet_n w=420000u l=150000u
X1 Y A VPWR VPB kit_fet_p w=1e+06u l=150000u
.ends
