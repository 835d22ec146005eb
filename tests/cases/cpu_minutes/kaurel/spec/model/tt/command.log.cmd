cd build/signoff/kaurel/spec/model/tt && bash -e -o pipefail -c 'python3 -m kaurel.modelbench'
