# Error and noise model
