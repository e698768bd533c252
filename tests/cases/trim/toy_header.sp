* The toy reference uses ngspice built-in elements only, so it needs no models
