# walkchargesizer
