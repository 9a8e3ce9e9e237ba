# Made-up budget for tests/test_supply.py
[budget]
crossing_share = 0.70
