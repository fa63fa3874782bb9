[cause]
"vco.f_bottom_ghz" = "a made-up cause of the test case."
"vco.f_top_ghz" = "a second made-up cause."
"vco.headroom_min_mv" = "a third made-up cause."
"vco.overlap_min_pct" = "a fourth made-up cause."
