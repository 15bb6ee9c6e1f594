[figure.sigma]
bound = 0.06
[group."loop"
fixed = true
