* no models: the coupling case holds no device
