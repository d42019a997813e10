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

# PTAT
set ptat_current 1e-6          ;# A at tt, each core source
set pptat_gate_budget 2.5e-12  ;# F, every unit on pptat at a wake corner

# ROLES
# centre on ref_res is the operating bench's output current at tt over the EKV
# estimate, 1.0146 uA with R = 140.2 um (schematic, signoff sim operating tt).
# centre on ptat_res is the ptat bench's untrimmed_ua at mid code and tt over
# the UT ln N / R estimate (schematic, from an exploration run).
# The trim needs the resistor for its spread and the unit needs the trim for
# its count. sigma_mv of the OTA pair and load is per device. The ICs of
# ptat_ncasc and ptat_pcasc put W on the 8 and 5 um of the simulated core.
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

    ptat_pnp   {rule pnp_ratio dvbe_mv 80}
    ptat_res   {type res_high_po_0p69 rule ptat_resistor pnp ptat_pnp segments 4 centre 1.0154}
    ptat_trim  {rule trim resistor ptat_res bits 6 step_max 0.0125 margin 0.05}
    ptat_unit  {type pfet rule trim_unit trim ptat_trim l_first 1 l_step 0.5}
    ptat_pair  {type nfet_lvt rule matched_pair sigma_mv 0.31 ic 0.9 share 0.5}
    ptat_load  {type pfet rule matched_pair sigma_mv 0.465 ic 2.0 share 0.5}
    ptat_ncasc {type nfet_lvt rule fixed ic 0.0877 l 1 share 0.5}
    ptat_pcasc {type pfet rule fixed ic 0.2056 l 0.5 share 0.5}
}
