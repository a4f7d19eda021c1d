# Generated from the tt, 27 C tables of build/lut at grid points (L, VGS, VDS and VSB on the table axes), for tests/test_predict.py; tt only
format = 1
design_corner = "tt"

[[device]]
name = "ota_input"
device = "nfet_01v8"
l = 1.0
finger_width = 2.0
fingers = 3
id = 3.48446e-05
vds = 0.9
vsb = 0.0
gm_target = 2.9e-04
ft_target = 1.3e9
ft_design = 1.38406e9
worst_gm_corner = "tt"

[device.corner.tt]
vgs = 0.8
gm = 3.05825e-04
ft = 1.38406e9
gm_id = 8.77681
self_gain = 116.261
gm_margin_pct = 5.457
ft_margin_pct = 6.466

[[device]]
name = "mirror_load"
device = "pfet_01v8"
l = 0.5
finger_width = 2.0
fingers = 1
id = 2.21129e-06
vds = 0.6
vsb = 0.2
gm_target = 2.6e-05
ft_target = 8.0e8
ft_design = 8.46962e8
worst_gm_corner = "tt"

[device.corner.tt]
vgs = 1.1
gm = 2.76829e-05
ft = 8.46962e8
gm_id = 12.5189
self_gain = 104.925
gm_margin_pct = 6.473
ft_margin_pct = 5.870
