cd build/signoff/kaurel/spec/div/tt && bash -e -o pipefail -c 'python3 benches/div_post.py'
