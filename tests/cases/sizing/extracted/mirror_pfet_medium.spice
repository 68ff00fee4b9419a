* mirror_pfet_medium, an extraction cut before its subcircuit line
