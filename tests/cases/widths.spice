* postcorner width and length refusal cases
* ----------------------------------------------------------------------------
* widths.spice  Inverters at served and refused device sizes
* ----------------------------------------------------------------------------
* nfet_01v8 is fitted at W 0.65 um and pfet_01v8_hvt at W 1.00 um. Each bin
* serves its length within 1 %, so the L 0.15 um bin spans 0.1485 um to
* 0.1515 um and the nfet width 0.6435 um to 0.6565 um.

.subckt case_w042 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_w_inside A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=656400u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=643600u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_w_outside A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=656600u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=643400u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_w_exact A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=656500u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=643500u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_l_inside A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=151400u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=148600u
.ends

.subckt case_l_outside A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=151600u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=148400u
.ends

.subckt case_l_exact A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=151500u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=148500u
.ends

.subckt case_l_between A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=300000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=700000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=2e+06u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=500000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
+ l=180000u
.ends

.subckt case_both A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=300000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_unpublished A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__special_nfet_nokit w=1e+06u l=150000u
.ends

.subckt case_no_size A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=1.5e+05x
.ends

.subckt case_fingers A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3e+06u l=150000u nf=2
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u mult=2
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1e+06u L=150000u M=2
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u nf=1 m=1 mult=1
.ends

.subckt case_upper_case A VGND VNB VPB VPWR Y
X0 Y A VGND VNB SKY130_FD_PR__NFET_01V8 w=1e+06u l=150000u
X1 Y A VPWR VPB Sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_comments A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u $ w=650000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ; w=1e+06u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_repeated A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u w=1e+06u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u nf=1 nf=2
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u mult=two
.ends

.subckt case_forms A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000U l=150000U
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w = 650000u l = 150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={650000u} l='150000u'
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=6.5e-7meg l=1.5e-7MEG
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
  + l=150000u
.ends

.subckt case_expression A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={650000u*1} l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_hierarchy A VGND VNB VPB VPWR Y
X0 VGND VNB VPB VPWR Y sky130_fd_sc_hd__conb_1
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case_comments_served A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ; w=1e+06u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u $ l=180000u
.ends
