.subckt ldo_core vin vss vref fb gate dropout
Xbias vin vss pbias nbias ldo_bias
Xsoft vin vss vref pbias nbias timer vrs dropout ldo_softstart
Xamp vin vss vref vrs fb gate pbias nbias timer ldo_erramp
.ends
