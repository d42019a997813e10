# REFERENCE
set reference_current 1e-6 ;# A at tt, carried by every role below
set min_width 0.42         ;# um, every 1.8 V transistor type
set grid 0.005             ;# um, W and L of transistors
set resistor_grid 0.01     ;# um, L of resistors

# SINK TRADE-OFF
set sink {
    sigma_pct        0.71
    headroom         0.25
    gate_drop        0.010
    margin           0.010
    headroom_corners {slow slow_res_low}
    bank_count       5
    gate_budget      4.5e-12
    wake_corners     {tt slow fast}
    ic_low           0.05
    ic_high          20
    ic_points        121
}

# ROLES
# centre on ref_res is the operating bench's output current at tt over the EKV
# estimate, 1.0146 uA with R = 140.2 um (schematic, signoff sim operating tt).
# Roles are sized in this order and may name any role above them. The rules
# are procedures size_<rule> in sizing/size.tcl.
set roles {
    ref_m1    {type nfet rule fixed ic 0.5 l 4}
    ref_m2    {type nfet rule units of ref_m1 count 8}
    ref_res   {type res_high_po_0p69 rule beta_multiplier diode ref_m1 source ref_m2 centre 1.015}
    pmirror   {type pfet rule fixed ic 2 l 4}
    ncasc     {type nfet rule fixed ic 0.1 l 0.5}
    pcasc     {type pfet rule fixed ic 0.1 l 0.5}
    sink_main {type nfet rule sink cascode ncasc}
    ncas_bias {type nfet rule cascode_bias main sink_main cascode ncasc margin_ut 1 l 8}
    pcas_bias {type pfet rule cascode_bias main pmirror cascode pcasc margin_ut 2 l 8}
}
