* bench source with an instance temp: ngspice 45 makes its noise at 317 K at any circuit temperature
Rsource tone2 rfin 50 temp=16.85
