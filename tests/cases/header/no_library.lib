/* Only a comment, no library (group) here. */
cell (sg13g2_dfrbp_1) {
  area : 1;
}
