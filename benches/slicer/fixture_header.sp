* ============================================================================
* fixture_header.sp   corner header for the behavioural fixture
* ============================================================================
.param vdd=0.7
.param rscale=1
.param cscale=1
.param cwire=1.5e-16
.param wirefactor=1
.options method=gear
