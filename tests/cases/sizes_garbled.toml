# Limiter sizes with a broken table header
[divider
width = 0.35
