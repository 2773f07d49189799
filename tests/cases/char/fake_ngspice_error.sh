#!/bin/sh
# Stands in for ngspice: every run reports an error.
echo "Circuit: fake"
echo "Error: no such device"
