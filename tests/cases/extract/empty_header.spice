* no models
