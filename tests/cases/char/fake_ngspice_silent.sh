#!/bin/sh
# Stands in for ngspice: every run ends without a measure.
echo "Circuit: fake"
