../tri/sileak_test_plain__tt_125C_1v80.lib