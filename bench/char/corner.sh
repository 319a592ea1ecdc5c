#!/bin/sh
# usage: corner.sh PROCESS PASSIVES VDD TEMP   (PROCESS tt|ss|ff|sf|fs, PASSIVES typ|wcs|bcs)
set -eu
[ $# -eq 4 ] || { echo "usage: corner.sh PROCESS PASSIVES VDD TEMP" >&2; exit 2; }
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $1 in tt|ss|ff|sf|fs) ;; *) echo "corner.sh: unknown process '$1'" >&2; exit 2 ;; esac
case $2 in typ|wcs|bcs) ;; *) echo "corner.sh: unknown passive corner '$2'" >&2; exit 2 ;; esac
case $1 in ss|ff) diode=$1 ;; *) diode=tt ;; esac
cat <<END
* models at $1, passives $2, $3 V, $4 C
.lib $models/cornerMOSlv.lib mos_$1
.lib $models/cornerMOShv.lib mos_$1
.lib $models/cornerRES.lib res_$2
.lib $models/cornerCAP.lib cap_$2
.lib $models/cornerHBT.lib hbt_$2
.lib $models/cornerDIO.lib dio_$diode
.temp $4
.param vdd=$3
END
