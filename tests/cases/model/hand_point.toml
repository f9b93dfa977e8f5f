# ============================================================================
# hand_point.toml                 Design point of the hand-worked model cases
# ============================================================================

# Round values, unequal where the model could confuse two of them.

[capacitors]
c1_pf     = 1.2
c2_pf     = 1.0
cp_pf     = 0.2
load_pf   = 0.9
wiring_pf = 0.1

[loop]
k                       = 3
tail_ua                 = 100
standing_ua             = 30.0
early_v                 = 5.0
mirror_vsg_v            = 0.5
mirror_gate_ff          = 120.0
mirror_id_over_gm_mv    = 40.0
vx_mirror_gate_ff       = 80.0
vx_mirror_bias_ua       = 60.0
vx_mirror_id_over_gm_mv = 100.0
switch_off_ns           = 0.1
gamma                   = 0.8
mirror_gm_ratio         = 0.5

[ccb.null_mv]
tt     = 2.0
ss_hot = 3.0

[ccb.gain_ua_mv]
tt     = 1.2
ss_hot = 0.5

[detector]
slopes_mv_ns   = [1, 10]
noise_uv_at_vx = 40.0

[detector.overshoot_mv]
tt     = [0.5, 8.0]
ss_hot = [0.4, 6.0]

[timing]
transfer_window_ns = 10.0
period_ns          = 20.0

[trim]
mechanism = "null_only"
steps     = 15
step_mv   = 0.8

[systematic]
top_plate_mv     = 0.7
autozero_mv      = 0.5
turn_off_kick_mv = 0.2

[random]
offset_3sigma_mv = 1.5

[power]
supply_v       = 1.2
comparators_uw = 30.0
clocks_uw      = 60.0
detector_uw    = 20.0
strings_uw     = 10.0

[targets]
noise_uv = 115.0
