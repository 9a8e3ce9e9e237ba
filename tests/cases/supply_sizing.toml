# Made-up sizing tables for tests/test_supply.py: the box's slowest corner and the
# class-AB loop's output current at tt and at the 36 corners of the box, 50 uA each.

[box]
slowest = "ff_hot_low_rc_high"
least_gbw_mhz = 5.6

[classab]
output_ua_tt = 50.0
output_ua_ss_cold_low_rc_low = 50.0
output_ua_ss_hot_rc_low = 50.0
output_ua_ss_m40_1v98_rc_low = 50.0
output_ua_ss_85_1v98_rc_low = 50.0
output_ua_ss_cold_low = 50.0
output_ua_ss_hot = 50.0
output_ua_ss_m40_1v98 = 50.0
output_ua_ss_85_1v98 = 50.0
output_ua_ss_cold_rc_high = 50.0
output_ua_ss_hot_rc_high = 50.0
output_ua_ss_m40_1v98_rc_high = 50.0
output_ua_ss_85_1v98_rc_high = 50.0
output_ua_tt_m40_1v62_rc_low = 50.0
output_ua_tt_85_1v62_rc_low = 50.0
output_ua_tt_m40_1v98_rc_low = 50.0
output_ua_tt_85_1v98_rc_low = 50.0
output_ua_tt_m40_1v62 = 50.0
output_ua_tt_85_1v62 = 50.0
output_ua_tt_m40_1v98 = 50.0
output_ua_tt_85_1v98 = 50.0
output_ua_tt_m40_1v62_rc_high = 50.0
output_ua_tt_85_1v62_rc_high = 50.0
output_ua_tt_m40_1v98_rc_high = 50.0
output_ua_tt_85_1v98_rc_high = 50.0
output_ua_ff_m40_1v62_rc_low = 50.0
output_ua_ff_hot_low_rc_low = 50.0
output_ua_ff_cold_rc_low = 50.0
output_ua_ff_hot_rc_low = 50.0
output_ua_ff_m40_1v62 = 50.0
output_ua_ff_hot_low = 50.0
output_ua_ff_cold = 50.0
output_ua_ff_85_1v98 = 50.0
output_ua_ff_m40_1v62_rc_high = 50.0
output_ua_ff_hot_low_rc_high = 50.0
output_ua_ff_cold_rc_high = 50.0
output_ua_ff_85_1v98_rc_high = 50.0
about = "made-up output currents"
