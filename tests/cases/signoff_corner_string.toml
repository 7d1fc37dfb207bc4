# corner as a string rather than [[corner]] tables
corner = "tt"
