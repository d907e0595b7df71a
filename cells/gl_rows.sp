* -----------------------------------------------------------------------------
* gl_rows.sp      row decoder and wordline drivers
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Predecode, on vddp
* -----------------------------------------------------------------------------

.subckt gl_predecode row0 row1 row2 row3 wlr wlw fbo read_a0 read_a1 read_a2 read_a3
+ write_a0 write_a1 write_a2 write_a3 fb_a0 fb_a1 fb_a2 fb_a3 blk0 blk1 blk2 blk3 vddp vss

* address complements
xnrow0       row0_n       row0         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u     ; each complement drives two decode gates
xprow0       row0_n       row0         vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnrow1       row1_n       row1         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xprow1       row1_n       row1         vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnrow2       row2_n       row2         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xprow2       row2_n       row2         vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnrow3       row3_n       row3         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xprow3       row3_n       row3         vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u

* wordline enable complements
xnwlr        wlr_n        wlr          vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xpwlr        wlr_n        wlr          vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnwlw        wlw_n        wlw          vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xpwlw        wlw_n        wlw          vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u

* row1 and row0 decode
xndec0a      dec0_n       row1_n       dec0_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xndec0b      dec0_s       row0_n       vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpdec0a      dec0_n       row1_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpdec0b      dec0_n       row0_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xndec0       dec0         dec0_n       vss          vss   sg13_lv_nmos  w=0.4u  l=0.13u
xpdec0       dec0         dec0_n       vddp         vddp  sg13_lv_pmos  w=0.8u  l=0.13u
xndec1a      dec1_n       row1_n       dec1_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xndec1b      dec1_s       row0         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpdec1a      dec1_n       row1_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpdec1b      dec1_n       row0         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xndec1       dec1         dec1_n       vss          vss   sg13_lv_nmos  w=0.4u  l=0.13u
xpdec1       dec1         dec1_n       vddp         vddp  sg13_lv_pmos  w=0.8u  l=0.13u
xndec2a      dec2_n       row1         dec2_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xndec2b      dec2_s       row0_n       vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpdec2a      dec2_n       row1         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpdec2b      dec2_n       row0_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xndec2       dec2         dec2_n       vss          vss   sg13_lv_nmos  w=0.4u  l=0.13u
xpdec2       dec2         dec2_n       vddp         vddp  sg13_lv_pmos  w=0.8u  l=0.13u
xndec3a      dec3_n       row1         dec3_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xndec3b      dec3_s       row0         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpdec3a      dec3_n       row1         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpdec3b      dec3_n       row0         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xndec3       dec3         dec3_n       vss          vss   sg13_lv_nmos  w=0.4u  l=0.13u
xpdec3       dec3         dec3_n       vddp         vddp  sg13_lv_pmos  w=0.8u  l=0.13u

* read enable, blocked while the other wordline is enabled
xnread_a0a   read_a0_n    wlr          read_a0_s1   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a0b   read_a0_s1   wlw_n        read_a0_s2   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a0c   read_a0_s2   dec0         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpread_a0a   read_a0_n    wlr          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a0b   read_a0_n    wlw_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a0c   read_a0_n    dec0         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnread_a0    read_a0      read_a0_n    vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpread_a0    read_a0      read_a0_n    vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnread_a1a   read_a1_n    wlr          read_a1_s1   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a1b   read_a1_s1   wlw_n        read_a1_s2   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a1c   read_a1_s2   dec1         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpread_a1a   read_a1_n    wlr          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a1b   read_a1_n    wlw_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a1c   read_a1_n    dec1         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnread_a1    read_a1      read_a1_n    vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpread_a1    read_a1      read_a1_n    vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnread_a2a   read_a2_n    wlr          read_a2_s1   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a2b   read_a2_s1   wlw_n        read_a2_s2   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a2c   read_a2_s2   dec2         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpread_a2a   read_a2_n    wlr          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a2b   read_a2_n    wlw_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a2c   read_a2_n    dec2         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnread_a2    read_a2      read_a2_n    vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpread_a2    read_a2      read_a2_n    vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnread_a3a   read_a3_n    wlr          read_a3_s1   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a3b   read_a3_s1   wlw_n        read_a3_s2   vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnread_a3c   read_a3_s2   dec3         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpread_a3a   read_a3_n    wlr          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a3b   read_a3_n    wlw_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpread_a3c   read_a3_n    dec3         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnread_a3    read_a3      read_a3_n    vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpread_a3    read_a3      read_a3_n    vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u

* write enable, blocked while the other wordline is enabled
xnwrite_a0a  write_a0_n   wlw          write_a0_s1  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a0b  write_a0_s1  wlr_n        write_a0_s2  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a0c  write_a0_s2  dec0         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpwrite_a0a  write_a0_n   wlw          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a0b  write_a0_n   wlr_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a0c  write_a0_n   dec0         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnwrite_a0   write_a0     write_a0_n   vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpwrite_a0   write_a0     write_a0_n   vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnwrite_a1a  write_a1_n   wlw          write_a1_s1  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a1b  write_a1_s1  wlr_n        write_a1_s2  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a1c  write_a1_s2  dec1         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpwrite_a1a  write_a1_n   wlw          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a1b  write_a1_n   wlr_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a1c  write_a1_n   dec1         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnwrite_a1   write_a1     write_a1_n   vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpwrite_a1   write_a1     write_a1_n   vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnwrite_a2a  write_a2_n   wlw          write_a2_s1  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a2b  write_a2_s1  wlr_n        write_a2_s2  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a2c  write_a2_s2  dec2         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpwrite_a2a  write_a2_n   wlw          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a2b  write_a2_n   wlr_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a2c  write_a2_n   dec2         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnwrite_a2   write_a2     write_a2_n   vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpwrite_a2   write_a2     write_a2_n   vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnwrite_a3a  write_a3_n   wlw          write_a3_s1  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a3b  write_a3_s1  wlr_n        write_a3_s2  vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnwrite_a3c  write_a3_s2  dec3         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xpwrite_a3a  write_a3_n   wlw          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a3b  write_a3_n   wlr_n        vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpwrite_a3c  write_a3_n   dec3         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnwrite_a3   write_a3     write_a3_n   vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpwrite_a3   write_a3     write_a3_n   vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u

* feedback enable
xnfb_a0a     fb_a0_n      fbo          fb_a0_s      vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnfb_a0b     fb_a0_s      dec0         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a0a     fb_a0_n      fbo          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpfb_a0b     fb_a0_n      dec0         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnfb_a0      fb_a0        fb_a0_n      vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a0      fb_a0        fb_a0_n      vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnfb_a1a     fb_a1_n      fbo          fb_a1_s      vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnfb_a1b     fb_a1_s      dec1         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a1a     fb_a1_n      fbo          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpfb_a1b     fb_a1_n      dec1         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnfb_a1      fb_a1        fb_a1_n      vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a1      fb_a1        fb_a1_n      vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnfb_a2a     fb_a2_n      fbo          fb_a2_s      vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnfb_a2b     fb_a2_s      dec2         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a2a     fb_a2_n      fbo          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpfb_a2b     fb_a2_n      dec2         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnfb_a2      fb_a2        fb_a2_n      vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a2      fb_a2        fb_a2_n      vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u
xnfb_a3a     fb_a3_n      fbo          fb_a3_s      vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnfb_a3b     fb_a3_s      dec3         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a3a     fb_a3_n      fbo          vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpfb_a3b     fb_a3_n      dec3         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnfb_a3      fb_a3        fb_a3_n      vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpfb_a3      fb_a3        fb_a3_n      vddp         vddp  sg13_lv_pmos  w=1u    l=0.13u

* block predecode, row3 and row2
xnblk0a      blk0_n       row3_n       blk0_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnblk0b      blk0_s       row2_n       vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpblk0a      blk0_n       row3_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpblk0b      blk0_n       row2_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnblk0       blk0         blk0_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u     ; drives twelve row gates
xpblk0       blk0         blk0_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u
xnblk1a      blk1_n       row3_n       blk1_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnblk1b      blk1_s       row2         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpblk1a      blk1_n       row3_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpblk1b      blk1_n       row2         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnblk1       blk1         blk1_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpblk1       blk1         blk1_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u
xnblk2a      blk2_n       row3         blk2_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnblk2b      blk2_s       row2_n       vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpblk2a      blk2_n       row3         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpblk2b      blk2_n       row2_n       vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnblk2       blk2         blk2_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpblk2       blk2         blk2_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u
xnblk3a      blk3_n       row3         blk3_s       vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnblk3b      blk3_s       row2         vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpblk3a      blk3_n       row3         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xpblk3b      blk3_n       row2         vddp         vddp  sg13_lv_pmos  w=0.45u l=0.13u
xnblk3       blk3         blk3_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpblk3       blk3         blk3_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u

.ends gl_predecode

* -----------------------------------------------------------------------------
* One row
* -----------------------------------------------------------------------------

.subckt gl_row read_a write_a fb_a blk iso iso_n hold wl w wb vddp vdda vwwl vnw vss

* row gates, vddp
xnrsel_a     rsel_n       read_a       rsel_s       vss   sg13_lv_nmos  w=0.6u  l=0.13u
xnrsel_b     rsel_s       blk          vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xprsel_a     rsel_n       read_a       vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xprsel_b     rsel_n       blk          vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnrsel       rsel         rsel_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xprsel       rsel         rsel_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u
xnwsel_a     wsel_n       write_a      wsel_s       vss   sg13_lv_nmos  w=0.6u  l=0.13u
xnwsel_b     wsel_s       blk          vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpwsel_a     wsel_n       write_a      vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xpwsel_b     wsel_n       blk          vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnwsel       wsel         wsel_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpwsel       wsel         wsel_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u
xnfsel_a     fsel_n       fb_a         fsel_s       vss   sg13_lv_nmos  w=0.6u  l=0.13u
xnfsel_b     fsel_s       blk          vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpfsel_a     fsel_n       fb_a         vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xpfsel_b     fsel_n       blk          vddp         vddp  sg13_lv_pmos  w=0.5u  l=0.13u
xnfsel       fsel         fsel_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xpfsel       fsel         fsel_n       vddp         vddp  sg13_lv_pmos  w=1.2u  l=0.13u

* pull-down gate, vdda, held on by iso
xnpd_i       pd           iso_n        pd_s         vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnpd_r       pd_s         rsel         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xnpd_w       pd_s         wsel         vss          vss   sg13_lv_nmos  w=0.8u  l=0.13u
xppd_i       pd           iso_n        vdda         vdda  sg13_lv_pmos  w=1u    l=0.13u
xppd_r       pd_t         rsel         vdda         vdda  sg13_lv_pmos  w=1u    l=0.13u
xppd_w       pd           wsel         pd_t         vdda  sg13_lv_pmos  w=1u    l=0.13u

* read level shifter, vnw
* Supplied from vnw, so rg can turn off the read pull-up whenever vdda is up,
* with vwwl missing or below vdd.
xlsr_ps      rg_x         rsel         vnw          vnw   sg13_lv_pmos  w=0.6u  l=0.13u
xlsr_pi      rg_x         iso_n        vnw          vnw   sg13_lv_pmos  w=0.15u l=0.4u
xlsr_pa      rg           rg_b         rg_x         vnw   sg13_lv_pmos  w=0.6u  l=0.13u
xlsr_pt      rg_y         rsel_n       vnw          vnw   sg13_lv_pmos  w=0.3u  l=0.3u
xlsr_pb      rg_b         rg           rg_y         vnw   sg13_lv_pmos  w=0.3u  l=0.3u
xlsr_na      rg           rsel         rg_s         vss   sg13_lv_nmos  w=1u    l=0.13u
xlsr_ni      rg_s         iso_n        vss          vss   sg13_lv_nmos  w=1u    l=0.13u
xlsr_nb      rg_b         rsel_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xlsr_nf      rg_b         iso          vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xlsr_nh      rg_b         hold         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u     ; stands in for xlsr_nf while vdda is missing

* write level shifter, vwwl
xlsw_ps      wg_x         wsel         vwwl         vnw   sg13_lv_pmos  w=0.6u  l=0.13u
xlsw_pi      wg_x         iso_n        vwwl         vnw   sg13_lv_pmos  w=0.15u l=0.4u
xlsw_pa      wg           wg_b         wg_x         vnw   sg13_lv_pmos  w=0.6u  l=0.13u
xlsw_pt      wg_y         wsel_n       vwwl         vnw   sg13_lv_pmos  w=0.3u  l=0.3u
xlsw_pb      wg_b         wg           wg_y         vnw   sg13_lv_pmos  w=0.3u  l=0.3u
xlsw_na      wg           wsel         wg_s         vss   sg13_lv_nmos  w=1u    l=0.13u
xlsw_ni      wg_s         iso_n        vss          vss   sg13_lv_nmos  w=1u    l=0.13u
xlsw_nb      wg_b         wsel_n       vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u
xlsw_nf      wg_b         iso          vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u
xlsw_nh      wg_b         hold         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u     ; else wg_b wins the race up with vwwl at ss_cold and the write pull-ups conduct

* wordline driver
xpwlr        wl           rg           vdda         vnw   sg13_lv_pmos  w=2u    l=0.13u
xpwlw        wl           wg           vwwl         vnw   sg13_lv_pmos  w=1u    l=0.3u
xnwl         wl           pd           vss          vss   sg13_lv_nmos  w=1.5u  l=0.13u
xnwl_h       wl           hold         vss          vss   sg13_lv_nmos  w=0.3u  l=0.13u     ; holds wl low while vdda is missing, pd has no supply then

* feedback drivers, vdda, held idle by iso
xnw_a        w            fsel         w_s          vss   sg13_lv_nmos  w=1.2u  l=0.13u
xnw_b        w_s          iso_n        vss          vss   sg13_lv_nmos  w=1.2u  l=0.13u
xpw_a        w            fsel         vdda         vdda  sg13_lv_pmos  w=0.6u  l=0.13u
xpw_b        w            iso_n        vdda         vdda  sg13_lv_pmos  w=0.6u  l=0.13u
xnwb_a       wb           fsel_n       vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xnwb_b       wb           iso          vss          vss   sg13_lv_nmos  w=0.5u  l=0.13u
xpwb_a       wb_s         fsel_n       vdda         vdda  sg13_lv_pmos  w=1.6u  l=0.13u
xpwb_b       wb           iso          wb_s         vdda  sg13_lv_pmos  w=1.6u  l=0.13u

.ends gl_row

* -----------------------------------------------------------------------------
* Rows
* -----------------------------------------------------------------------------

.subckt gl_rows row0 row1 row2 row3 wlr wlw fbo iso iso_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 wb0 wb1 wb2
+ wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 vddp vdda vwwl vnw vss

xpredecode row0 row1 row2 row3 wlr wlw fbo read_a0 read_a1 read_a2 read_a3
+ write_a0 write_a1 write_a2 write_a3 fb_a0 fb_a1 fb_a2 fb_a3 blk0 blk1 blk2 blk3
+ vddp vss gl_predecode

* vdda missing detector
* hold stands in for pd and iso while vdda is missing at power-up. It follows
* vnw with vdd first and vwwl with vwwl first, since vnw then lags vwwl by up
* to 0.4 V.
xpsense_i    sense_s      iso          vwwl         vnw   sg13_lv_pmos  w=0.15u l=0.5u    ; off in sleep, where vdda sits at the clamp level
xpsense      sense_n      vdda         sense_s      vnw   sg13_lv_pmos  w=0.15u l=2u      ; long, so it leaks little with vwwl above vdda in low-power mode
xnsense      sense_n      vdda         vss          vss   sg13_lv_nmos  w=0.3u  l=0.5u    ; long to leak less than xpsense while vdda is missing
xpsense_b    sense        sense_n      vwwl         vnw   sg13_lv_pmos  w=0.15u l=0.5u    ; weak, so sense stays low while vwwl ramps
xnsense_b    sense        sense_n      vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u     ; beats xpsense_b as soon as sense_n rises
xphold_w     hold         sense        vwwl         vnw   sg13_lv_pmos  w=1u    l=0.13u     ; 48 row gates, about 20 fF
xphold_d     hold_s       vdda         vnw          vnw   sg13_lv_pmos  w=1u    l=0.13u     ; off once vdda is up
xphold_n     hold         vwwl         hold_s       vnw   sg13_lv_pmos  w=1u    l=0.13u     ; off once vwwl is up
xnhold_a     hold         vdda         vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u     ; releases hold as vdda comes up
xnhold_s     hold         sense        vss          vss   sg13_lv_nmos  w=0.6u  l=0.13u     ; keeps hold low once both rails are up

xrow0    read_a0   write_a0  fb_a0  blk0  iso  iso_n  hold  wl0   w0   wb0   vddp vdda vwwl vnw vss gl_row
xrow1    read_a1   write_a1  fb_a1  blk0  iso  iso_n  hold  wl1   w1   wb1   vddp vdda vwwl vnw vss gl_row
xrow2    read_a2   write_a2  fb_a2  blk0  iso  iso_n  hold  wl2   w2   wb2   vddp vdda vwwl vnw vss gl_row
xrow3    read_a3   write_a3  fb_a3  blk0  iso  iso_n  hold  wl3   w3   wb3   vddp vdda vwwl vnw vss gl_row
xrow4    read_a0   write_a0  fb_a0  blk1  iso  iso_n  hold  wl4   w4   wb4   vddp vdda vwwl vnw vss gl_row
xrow5    read_a1   write_a1  fb_a1  blk1  iso  iso_n  hold  wl5   w5   wb5   vddp vdda vwwl vnw vss gl_row
xrow6    read_a2   write_a2  fb_a2  blk1  iso  iso_n  hold  wl6   w6   wb6   vddp vdda vwwl vnw vss gl_row
xrow7    read_a3   write_a3  fb_a3  blk1  iso  iso_n  hold  wl7   w7   wb7   vddp vdda vwwl vnw vss gl_row
xrow8    read_a0   write_a0  fb_a0  blk2  iso  iso_n  hold  wl8   w8   wb8   vddp vdda vwwl vnw vss gl_row
xrow9    read_a1   write_a1  fb_a1  blk2  iso  iso_n  hold  wl9   w9   wb9   vddp vdda vwwl vnw vss gl_row
xrow10   read_a2   write_a2  fb_a2  blk2  iso  iso_n  hold  wl10  w10  wb10  vddp vdda vwwl vnw vss gl_row
xrow11   read_a3   write_a3  fb_a3  blk2  iso  iso_n  hold  wl11  w11  wb11  vddp vdda vwwl vnw vss gl_row
xrow12   read_a0   write_a0  fb_a0  blk3  iso  iso_n  hold  wl12  w12  wb12  vddp vdda vwwl vnw vss gl_row
xrow13   read_a1   write_a1  fb_a1  blk3  iso  iso_n  hold  wl13  w13  wb13  vddp vdda vwwl vnw vss gl_row
xrow14   read_a2   write_a2  fb_a2  blk3  iso  iso_n  hold  wl14  w14  wb14  vddp vdda vwwl vnw vss gl_row
xrow15   read_a3   write_a3  fb_a3  blk3  iso  iso_n  hold  wl15  w15  wb15  vddp vdda vwwl vnw vss gl_row

.ends gl_rows
