*ng_script
* mode after the trim search
* the code is always searched in the nominal mode and kept while LP rises,
* because the search's target is the nominal current

if lp_mode ne 0
  alterparam lp = 1
  reset
end
echo "lp_mode = $&lp_mode"
