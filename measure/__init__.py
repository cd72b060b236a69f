"""Measurements on Banos simulation and model output: codes, code error, power, DNL, INL and spectrum."""
