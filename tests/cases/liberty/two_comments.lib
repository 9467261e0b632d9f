/* Test library with two comments above its library group */

  /* second comment */
library ("two_comments") {
    /* inside */
    time_unit : "1ns" ;
}
/* after */
