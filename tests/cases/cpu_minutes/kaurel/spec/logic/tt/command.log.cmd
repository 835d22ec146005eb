cd build/signoff/kaurel/spec/logic/tt && bash -e -o pipefail -c 'python3 -m kaurel.logicbench'
