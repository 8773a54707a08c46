* Avens device bench: on-current of one W=$w L=0.15 device of each kind, corner $corner, $temp C,
* |Vgs| = |Vds| = VDD, source and body on their rail; printed for each VDD of: $vdds.
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $model
.option temp=$temp tnom=25
.option gmin=1e-15
VN dn 0 0.5
VGN gn 0 0.5
XN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=0.15
VP dp 0 0
VGP gp 0 0
VSP sp 0 0.5
XP dp gp sp sp sky130_fd_pr__pfet_01v8 w=$w l=0.15
.control
foreach v $vdds
  alter VN dc = $$v
  alter VGN dc = $$v
  alter VSP dc = $$v
  op
  let in = -vn#branch
  let ip = -vp#branch
  echo AVENS_ION $$v $$&in $$&ip
end
.endc
.end
