"""The P/N study (Inskew architecture, section 5): strength ratio, delay-model fit, stationarity, direct sweep."""
