[figure.sigma]
bound = 0.06

[figure.deadband]
bound = 0.09

[group."reg"]
fixed = true
reason = "the regulator is sized for its loop gain"

[group."block.io"]
floor_um2 = 300.0
reason = "two fingers of the least tabled width at the least L from gm/gds"
